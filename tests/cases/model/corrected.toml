# one simulation at the drawn values, both figures low
r_i = 240.0
c_o = 50e-15
tau = 1.2e-9
alpha_i = -1.57
c = 1e-12
m = 0.6
fp_target = 16.58e6
qp_target = 4.0
r_s = 500.0

[simulated]
r = 7560.0
n = 0.8645
fp = 16.2e6
qp = 3.8
