* TRIM SEARCH
* Leaves in best_code the code whose -3 dB point lies nearest 200 kHz, the lower code on a
* tie, as the trim bench picks it. Shell variables carry the result across the plots.
set best_code = -1
set best_distance = 1e12
foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $trim
  reset
  ac dec 40 1k 10meg
  let search_gain = db(v(vout)/v(vsig))
  let search_level = search_gain[0] - 3
  * interpolate in log frequency, as the trim bench's measure does
  let search_scale = log10(frequency)
  setscale search_scale
  meas ac search_log_f3db when search_gain=search_level fall=1
  let search_distance = abs(10^search_log_f3db - 200e3)
  if search_distance < $best_distance
    set best_code = $trim
    set best_distance = "$&search_distance"
  end
  destroy all
end
