# layout test input: design/lna/sizes.toml with other nx, every rppd length times 1.5, a narrower R2a, R6a and Rq,
# C2 in 6 units of the largest MIM the kit allows (75 x 75 um) and C3 in 4, and mirrors of other units, counts
# and finger widths, with the reference wider and taller than its outputs in g4 and narrower and shorter in g1

[Q1]
nx = 6

[Q1b]
nx = 9

[R2a]
ohms = 13.160
w_um = 60.0
l_um = 2.768

[R1]
ohms = 206.367
w_um = 4.0
l_um = 2.91

[Q2]
nx = 3

[Rc2]
ohms = 192.347
w_um = 10.0
l_um = 7.133

[Cc2]
w_um = 20.0
l_um = 20.0
units = 1

[R4]
ohms = 4500.753
w_um = 2.0
l_um = 34.455

[R3]
ohms = 692.129
w_um = 2.0
l_um = 5.07

[Rinj]
ohms = 2456.525
w_um = 2.0
l_um = 18.683

[Q4]
nx = 7

[R6a]
ohms = 30.047
w_um = 24.0
l_um = 2.505

[R7]
ohms = 143.541
w_um = 4.0
l_um = 1.942

[Q3]
nx = 1

[R5]
ohms = 490.972
w_um = 2.0
l_um = 3.518

[Ms1]
w_um = 24.0
l_um = 0.8
ng = 4
units = 7

[C2]
w_um = 75.0
l_um = 75.0
units = 6

[Ms4]
w_um = 36.0
l_um = 0.6
ng = 6
units = 31

[C3]
w_um = 75.0
l_um = 75.0
units = 4

[Mf4]
w_um = 30.0
l_um = 0.6
ng = 5
units = 13

[Rq]
ohms = 20.343
w_um = 16.0
l_um = 0.983

[Cq]
w_um = 60.0
l_um = 60.0
units = 2

[Rr1]
ohms = 18715.050
w_um = 1.0
l_um = 72.142

[Mr1]
w_um = 15.0
l_um = 0.8
ng = 3
units = 2

[Cg1]
w_um = 25.0
l_um = 25.0
units = 1

[Rr4]
ohms = 14964.433
w_um = 1.0
l_um = 57.63

[Mr4]
w_um = 49.0
l_um = 0.6
ng = 7
units = 1

[Cg4]
w_um = 20.0
l_um = 20.0
units = 1
