# Ten-cycle check started off frequency

The ten-cycle transistor run at slow and fast is meant to start in lock
with REF 300 ps early, so that it shows the divider's count and the sign of
the pump's correction. Its VCTRL preset came from the vco bench, whose CK
load and VREG wiring differ slightly from the loop's. At slow the ring ran
about 0.45 percent slow, so the error grew from 270 ps to 1179 ps over ten
cycles although VCTRL rose by 3.8 mV, and at fast it ran fast, so the error
swung from +328 ps to -279 ps while VCTRL fell (loop bench, slow and fast,
first version). The bench now runs a short preset run on transistors
first, measures FB's period and moves VCTRL by the measured KVCO before the
check starts.
