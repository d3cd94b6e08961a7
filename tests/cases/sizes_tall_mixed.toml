# layout test input: design/lna/sizes.toml with mirrors of single-finger units tall enough for the split
# source and drain bands, of three heights in g4 and two in g1, so that no units share diffusion

[Q1]
nx = 10

[Q1b]
nx = 10

[R2a]
ohms = 5.5
w_um = 100.0
l_um = 1.845

[R1]
ohms = 143.5
w_um = 4.0
l_um = 1.94

[Q2]
nx = 4

[Rc2]
ohms = 130.5
w_um = 10.0
l_um = 4.755

[Cc2]
w_um = 30.0
l_um = 30.0
units = 1

[R4]
ohms = 3012.0
w_um = 2.0
l_um = 22.97

[R3]
ohms = 473.0
w_um = 2.0
l_um = 3.38

[Rinj]
ohms = 1649.0
w_um = 2.0
l_um = 12.455

[Q4]
nx = 10

[R6a]
ohms = 16.8
w_um = 30.0
l_um = 1.67

[R7]
ohms = 101.4
w_um = 4.0
l_um = 1.295

[Q3]
nx = 4

[R5]
ohms = 339.0
w_um = 2.0
l_um = 2.345

[Ms1]
w_um = 20.0
l_um = 1.0
ng = 1
units = 10

[C2]
w_um = 72.0
l_um = 72.0
units = 6

[Ms4]
w_um = 36.0
l_um = 0.5
ng = 1
units = 40

[C3]
w_um = 72.0
l_um = 72.0
units = 6

[Mf4]
w_um = 30.0
l_um = 0.5
ng = 1
units = 9

[Rq]
ohms = 12.0
w_um = 20.0
l_um = 0.655

[Cq]
w_um = 72.0
l_um = 72.0
units = 2

[Rr1]
ohms = 12500.0
w_um = 1.0
l_um = 48.095

[Mr1]
w_um = 16.0
l_um = 1.0
ng = 1
units = 2

[Cg1]
w_um = 30.0
l_um = 30.0
units = 1

[Rr4]
ohms = 10000.0
w_um = 1.0
l_um = 38.42

[Mr4]
w_um = 44.0
l_um = 0.5
ng = 1
units = 1

[Cg4]
w_um = 30.0
l_um = 30.0
units = 1
