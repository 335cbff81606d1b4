Line memory at the crossings
============================

The memory bench was run at every end of supply, temperature and passives (rfac and cfac together) for each
process by make crossings-memory, 2026-12-23 14:34 UTC to 2026-12-23 15:47 UTC, three runs at a time. The runs span commits
073dbde2559f and a709582e0b62, which differ only in doc/ and README.md, and some of them ran
with uncommitted changes to those files alone, so the
study's own check of one commit refused to write this file and it was written from the same runs by
heimux.studies.memory_rows. gamma is the share of a ring edge's lateness at mux A that the line carries into
the next cycle, and the line's gain is taken at the lock band and VCTRL that the line bench found in the
same run. Every figure is from the schematic.

==================  =======  =======  ========  ========  =======  =========  ================  =================  ====  =========
Crossing            Process  VDD (V)  Temp (C)  Passives  gamma    Mux slope  Line offset (ps)  Line gain (GHz/V)  Band  VCTRL (V)
==================  =======  =======  ========  ========  =======  =========  ================  =================  ====  =========
tt_0.665v_-40c_0.8  tt       0.665    -40       0.8       0.0322   1.027      -0.06             3.985              14    0.343
tt_0.665v_-40c_1.2  tt       0.665    -40       1.2       0.0407   1.03       -0.133            3.086              11    0.3256
tt_0.665v_125c_0.8  tt       0.665    125       0.8       0.0098   0.991      -0.112            3.494              14    0.3368
tt_0.665v_125c_1.2  tt       0.665    125       1.2       0.0297   0.9873     -0.146            2.645              11    0.3118
tt_0.735v_-40c_0.8  tt       0.735    -40       0.8       0.0318   1.025      -0.109            3.465              16    0.3859
tt_0.735v_-40c_1.2  tt       0.735    -40       1.2       0.0314   1.02       -0.055            2.647              12    0.3999
tt_0.735v_125c_0.8  tt       0.735    125       0.8       0.0162   0.9955     -0.001            2.977              16    0.3527
tt_0.735v_125c_1.2  tt       0.735    125       1.2       0.0269   0.993      -0.078            2.334              12    0.3584
ss_0.665v_-40c_0.8  ss       0.665    -40       0.8       0.0411   1.027      -0.175            4.611              12    0.3242
ss_0.665v_-40c_1.2  ss       0.665    -40       1.2       0.0293   1.029      -0.194            3.507              9     0.3235
ss_0.665v_125c_0.8  ss       0.665    125       0.8       -0.0034  0.9913     -0.127            3.795              11    0.3471
ss_0.665v_125c_1.2  ss       0.665    125       1.2       0.0208   0.9917     -0.207            2.887              8     0.3575
ss_0.735v_-40c_0.8  ss       0.735    -40       0.8       0.0063   1.023      -0.066            4.05               14    0.3635
ss_0.735v_-40c_1.2  ss       0.735    -40       1.2       0.0405   1.023      -0.136            3.095              10    0.3947
ss_0.735v_125c_0.8  ss       0.735    125       0.8       0.0018   0.9913     -0.021            3.417              13    0.3692
ss_0.735v_125c_1.2  ss       0.735    125       1.2       0.0187   0.9957     -0.124            2.648              10    0.3537
ff_0.665v_-40c_0.8  ff       0.665    -40       0.8       0.043    1.027      -0.137            3.418              17    0.3194
ff_0.665v_-40c_1.2  ff       0.665    -40       1.2       0.0725   1.029      -0.18             2.58               13    0.3158
ff_0.665v_125c_0.8  ff       0.665    125       0.8       0.0045   0.9927     -0.079            3.078              16    0.3485
ff_0.665v_125c_1.2  ff       0.665    125       1.2       0.035    0.9952     -0.104            2.209              13    0.2986
ff_0.735v_-40c_0.8  ff       0.735    -40       0.8       0.0422   1.023      -0.101            2.86               19    0.3579
ff_0.735v_-40c_1.2  ff       0.735    -40       1.2       0.0407   1.023      -0.099            2.138              14    0.3935
ff_0.735v_125c_0.8  ff       0.735    125       0.8       0.021    1          -0.014            2.505              18    0.3619
ff_0.735v_125c_1.2  ff       0.735    125       1.2       0.0134   0.9966     -0.059            1.867              14    0.3416
==================  =======  =======  ========  ========  =======  =========  ================  =================  ====  =========

The largest gamma is 0.0725, at ff_0.665v_-40c_1.2.
