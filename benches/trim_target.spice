* quiescent-current target of the production trim

* The control sections read the target from this source after their first
* operating point. jiatrimpa/trim.py reads the same lines. The low setting has
* no search of its own: the code found in the high setting sets it, and its
* target is the low-setting Iq of the nominal part at that code (trim bench at
* tt, 3.3 V and 1.8 V).
.param iq_target=7m
.param iq_target_low=1.57m
viq_target iq_target 0 {iq_target}
riq_target iq_target 0 1meg
