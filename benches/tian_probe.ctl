* TIAN DOUBLE INJECTION
* Voltage then current at the probe between vout and inn; the loop gain follows from both.
alterparam inject = 0
reset
ac dec 40 1k 1g
wrdata loop_voltage.txt v(vout) i(vprobe)
destroy all

alterparam inject = 1
reset
ac dec 40 1k 1g
wrdata loop_current.txt v(vout) i(vprobe)
