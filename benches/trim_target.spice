* quiescent-current target of the production trim

* The control sections read the target from this source after their first
* operating point. jiatrimpa/trim.py reads the same line.
.param iq_target=7m
.param iq_target_low=1.6m
viq_target iq_target 0 {iq_target}
riq_target iq_target 0 1meg
