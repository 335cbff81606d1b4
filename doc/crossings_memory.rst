Line memory at the crossings
============================

The memory bench was run at every end of supply, temperature and passives (rfac and cfac together) for each
process by make crossings-memory, 2026-12-22 23:36 UTC to 2026-12-23 00:35 UTC, three runs at a time. The runs span commits
60e22c1aa275 and 915ca0b66354 (trees clean), which differ only in doc/ and README.md, so the
study's own check of one commit refused to write this file and it was written from the same runs by
heimux.studies.memory_rows. gamma is the share of a ring edge's lateness at mux A that the line carries into
the next cycle, and the line's gain is taken at the lock band and VCTRL that the line bench found in the
same run. Every figure is from the schematic.

==================  =======  =======  ========  ========  ======  =========  ================  =================  ====  =========
Crossing            Process  VDD (V)  Temp (C)  Passives  gamma   Mux slope  Line offset (ps)  Line gain (GHz/V)  Band  VCTRL (V)
==================  =======  =======  ========  ========  ======  =========  ================  =================  ====  =========
tt_0.665v_-40c_0.8  tt       0.665    -40       0.8       0.0138  1.026      -0.104            3.985              14    0.343
tt_0.665v_-40c_1.2  tt       0.665    -40       1.2       0.0277  1.031      -0.138            3.086              11    0.3256
tt_0.665v_125c_0.8  tt       0.665    125       0.8       0.0013  0.9878     -0.081            3.494              14    0.3368
tt_0.665v_125c_1.2  tt       0.665    125       1.2       0.0166  0.9867     -0.121            2.645              11    0.3118
tt_0.735v_-40c_0.8  tt       0.735    -40       0.8       0.0452  1.025      -0.079            3.465              16    0.3859
tt_0.735v_-40c_1.2  tt       0.735    -40       1.2       0.0153  1.02       -0.093            2.647              12    0.3999
tt_0.735v_125c_0.8  tt       0.735    125       0.8       0.0186  0.9962     0.022             2.977              16    0.3527
tt_0.735v_125c_1.2  tt       0.735    125       1.2       0.0096  0.9909     -0.07             2.334              12    0.3584
ss_0.665v_-40c_0.8  ss       0.665    -40       0.8       0.0665  1.027      -0.218            4.611              12    0.3242
ss_0.665v_-40c_1.2  ss       0.665    -40       1.2       0.0532  1.029      -0.185            3.507              9     0.3235
ss_0.665v_125c_0.8  ss       0.665    125       0.8       0.0098  0.9924     -0.141            3.795              11    0.3471
ss_0.665v_125c_1.2  ss       0.665    125       1.2       0.0353  0.9916     -0.225            2.887              8     0.3575
ss_0.735v_-40c_0.8  ss       0.735    -40       0.8       0.0304  1.021      -0.132            4.05               14    0.3635
ss_0.735v_-40c_1.2  ss       0.735    -40       1.2       0.0155  1.024      -0.127            3.095              10    0.3947
ss_0.735v_125c_0.8  ss       0.735    125       0.8       0.0015  0.9914     -0.021            3.417              13    0.3692
ss_0.735v_125c_1.2  ss       0.735    125       1.2       0.0363  0.9903     -0.11             2.648              10    0.3537
ff_0.665v_-40c_0.8  ff       0.665    -40       0.8       0.0146  1.026      -0.151            3.418              17    0.3194
ff_0.665v_-40c_1.2  ff       0.665    -40       1.2       0.0253  1.031      -0.115            2.58               13    0.3158
ff_0.665v_125c_0.8  ff       0.665    125       0.8       0.0068  0.9922     -0.067            3.078              16    0.3485
ff_0.665v_125c_1.2  ff       0.665    125       1.2       0.0139  0.9918     -0.117            2.209              13    0.2986
ff_0.735v_-40c_0.8  ff       0.735    -40       0.8       0.042   1.022      -0.124            2.86               19    0.3579
ff_0.735v_-40c_1.2  ff       0.735    -40       1.2       0.0464  1.022      -0.077            2.138              14    0.3935
ff_0.735v_125c_0.8  ff       0.735    125       0.8       0.0099  1.002      0.006             2.505              18    0.3619
ff_0.735v_125c_1.2  ff       0.735    125       1.2       0.0265  0.9946     -0.059            1.867              14    0.3416
==================  =======  =======  ========  ========  ======  =========  ================  =================  ====  =========

The largest gamma is 0.0665, at ss_0.665v_-40c_0.8.
