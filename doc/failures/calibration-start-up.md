# First calibration step spoilt by the cells' start-up

The nominal trim code read 18 at tt and ff_hot with a pedestal of 10 units and again with 8 units, although two units should move it by two codes. A 1.4 us run of the channel at tt (pulse deck, extracted core) printed RISE and the memory gates clock by clock from reset release. Cell B's gate started at 0.24 V and reached its level of 0.45 V only after about six clocks, and RISE was high on every other clock of the first trial (code 15) while it did. The first step therefore always counts as noisy, the search continues from 16, and every later trial is quiet, so the result is 18 whatever the offset.

Cause: while RST_N is low the rotator is held and only cell A tracks, and cell B's 1.8 pF memory gate (the larger device taken for noise) charges at a few uA only once the rotation starts. The calibration begins one clock after reset release.

Fix: cal_fsm now waits 16 clocks at code 16 after reset release before its first trial, so that both cells track the baseline for eight clocks each. Calibration takes 2.63 us from reset release at every corner (pulse bench, extracted core), against 3 us. The trim codes then followed the offset: 15 at tt, 22 at ss_cold and 11 at ff_hot, which put ff_hot outside the row trim_code_nominal (see the note on the trim code over the corners and the note on the logic cells' edges).
