* TRIM SEARCH
* Leaves in best_code the code whose -3 dB point lies nearest 200 kHz, the lower code on a
* tie, as the trim bench picks it. The corner rises with the code, so a bisection finds the
* first code at or above 200 kHz in five AC runs at most, and the code below it was the last
* one that fell short. Shell variables carry the result across the plots, and every code
* tried leaves its response in trim_ac_CODE.
set search_low = 0
set search_high = 16
set below_distance = 1e12
set above_distance = 1e12
while $search_low < $search_high
  let search_middle = floor(($search_low + $search_high) / 2)
  set trim = "$&search_middle"
  alterparam code = $trim
  reset
  ac dec 40 1k 10meg
  wrdata trim_ac_$trim v(vout) v(vsig)
  let search_gain = db(v(vout)/v(vsig))
  let search_level = search_gain[0] - 3
  * interpolate in log frequency, as the trim bench's measure does
  let search_scale = log10(frequency)
  setscale search_scale
  meas ac search_log_f3db when search_gain=search_level fall=1
  let search_distance = 10^search_log_f3db - 200e3
  if search_distance >= 0
    set search_high = $trim
    set above_distance = "$&search_distance"
  else
    let search_next = search_middle + 1
    set search_low = "$&search_next"
    let search_distance = 0 - search_distance
    set below_distance = "$&search_distance"
  end
  destroy all
end
* search_low is now the first code at or above 200 kHz (16 if none is)
let search_code = $search_low
if $below_distance <= $above_distance
  let search_code = $search_low - 1
end
set best_code = "$&search_code"
