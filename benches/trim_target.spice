* quiescent-current target of the production trim

* The control sections read the target from this source after their first
* operating point. jiatrimpa/trim.py reads the same lines. The low setting has
* no search of its own: the code found in the high setting sets it. Its
* target sits midway between the lowest and highest low-setting Iq of the 60
* mismatch samples at tt, ss_hot and ff_cold over the five supply pairs
* (1.440 and 1.667 mA, trim bench in the clean-clone CI of commit b6a83fd).
* The nominal part's 1.57 mA left ss_hot at -8.26 % and ff_cold at +6.19 %.
.param iq_target=7m
.param iq_target_low=1.554m
viq_target iq_target 0 {iq_target}
riq_target iq_target 0 1meg
