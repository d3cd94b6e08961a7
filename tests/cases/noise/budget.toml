# main rows need 1 % of F - 1 in .noise and bias rows 0.1 %, so R5 at tt (0.83 %), Mr1 at tt (0.067 %)
# and Mr4 at hbt_wcs (0.089 %) are left out while Ms4 at tt (1.2 %) and Cq at tt (0.103 %) are kept

[tt]
nf_db = [1.761, 2.041]
rows = ["Q1", "R3", "Q2", "Rinj", "Ms4"]
bias_rows = ["Rinj", "Ms4", "Cq"]
hand = [
    { name = "Q1.rb", device = "Q1", value = 0.18 },
    { name = "Q1.shot_c", device = "Q1", value = 0.12 },
    { name = "R3", device = "R3", value = 0.12 },
    { name = "Q2", device = "Q2", value = 0.06, group = "stage 2" },
    { name = "Rinj", device = "Rinj", value = 0.012 },
    { name = "Ms4", device = "Ms4", value = 0.005 },
    { name = "Mr1", device = "Mr1", value = 0.003 },
]

[tt.spice]
f_minus_1 = 0.6

[tt.spice.devices]
Q1 = 0.33
R3 = 0.15
Q2 = 0.08
R5 = 0.005
Rinj = 0.02
Ms4 = 0.0072
Cq = 0.00062
Mr1 = 0.0004
Ms1 = 0.0
C2 = 0.0
C3 = 0.0
Mf4 = 0.0
Rq = 0.0
Rr1 = 0.0
Cg1 = 0.0
Rr4 = 0.0
Mr4 = 0.0
Cg4 = 0.0

[hbt_wcs]
nf_db = [2.553, 2.788]
rows = ["Q1", "R3", "Q2", "R5"]
bias_rows = ["Rinj", "Ms1"]
hand = [
    { name = "Q1.rb", device = "Q1", value = 0.44 },
    { name = "R3", device = "R3", value = 0.2 },
    { name = "Q2", device = "Q2", value = 0.1, group = "stage 2" },
    { name = "R5", device = "R5", value = 0.04, group = "stage 2" },
    { name = "Rinj", device = "Rinj", value = 0.016 },
    { name = "Ms1", device = "Ms1", value = 0.004 },
]

[hbt_wcs.spice]
f_minus_1 = 0.9

[hbt_wcs.spice.devices]
Q1 = 0.45
R3 = 0.25
Q2 = 0.09
R5 = 0.03
Rinj = 0.006
Ms1 = 0.0027
Mr4 = 0.0008
C2 = 0.0
C3 = 0.0
Mf4 = 0.0
Rq = 0.0
Cq = 0.0
Rr1 = 0.0
Mr1 = 0.0
Cg1 = 0.0
Rr4 = 0.0
Ms4 = 0.0
Cg4 = 0.0
