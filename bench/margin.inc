* the gain can rise through 0 dB at low frequency and fall through it more than once, so the last fall is taken
let loop_peak_db = vecmax(loop_db)
let loop_end_db = loop_db[length(loop_db) - 1]
if loop_peak_db le 0
  echo Error: loop gain never reaches 0 dB
  quit 1
end
if loop_end_db ge 0
  echo Error: loop gain still above 0 dB at the end of the sweep
  quit 1
end
meas ac ugf when loop_db=0 fall=last
meas ac crossing_deg find loop_deg when loop_db=0 fall=last
let ugf_mhz = ugf/1e6

* wrapped into -180 to 180, because the unwrapped phase can pick up whole turns where the gain is tiny
let pm_deg = 180 + crossing_deg
let pm_deg = pm_deg - 360*floor((pm_deg + 180)/360)
