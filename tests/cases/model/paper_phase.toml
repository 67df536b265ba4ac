# conveyor of the published example, lag held at 7 degrees as R moves
r_i = 240.0
c_o = 0.05e-12
alpha_i = -1.57
phase_deg = 7.0
c = 1e-12
m = 0.6
fp_target = 16.58e6
qp_target = 4.0
