* two RC steps written by wrdata, for the settling time
* ==============================================================================
* rc_step.sp  --  first-order steps with tau of 1 us and 2 us
* ==============================================================================

vstep   in    0     pwl(0 0 1n 1)

* tau = R C: 1 us and 2 us
rfast   in    fast  1k
cfast   fast  0     1n
rslow   in    slow  2k
cslow   slow  0     1n

.control
tran 10n 20u 0 10n
wrdata rc.txt v(fast) v(slow)
.endc

.end
