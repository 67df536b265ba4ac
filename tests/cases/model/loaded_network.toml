# design point with the source, input resistor and node capacitances
r_i = 240.0
c_o = 50e-15
tau = 1.2e-9
alpha_i = -1.57
c = 1e-12
m = 0.6
fp_target = 16.58e6
qp_target = 4.0
r_s = 500.0
g_buf = 0.98
c_x = 60e-15
c_n1 = 20e-15
model = "network"
