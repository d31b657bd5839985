* pi_lin: synthetic latch search deck (only its input sources are read)
v_d0 dp0 dcm pwl(0.000000e+00 -1.000000e-02 6.995000e-10 -1.000000e-02 7.005000e-10 1.000000e-02)
v_d1 dp1 dcm -0.01
v_d2 dp2 dcm pwl(0.000000e+00 1.000000e-02 6.995000e-10 1.000000e-02 7.005000e-10 -1.000000e-02)
v_d3 dp3 dcm 0.01
v_d4 dp4 dcm pwl(0.000000e+00 -2.000000e-03 7.595000e-10 -2.000000e-03 7.605000e-10 1.800000e-02)
