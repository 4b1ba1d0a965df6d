* peak to peak of out over the window, in mV
* a run that stops short of the window's end would judge a shorter window, so it fails
let run_end = time[length(time) - 1]
if run_end lt window_end - 1p
  echo Error: the run ends at $&run_end s, before the end of the window at $&window_end s
  quit 1
end
meas tran rest_high max v(out) from=$&window_start to=$&window_end
meas tran rest_low min v(out) from=$&window_start to=$&window_end
let pp_mv = 1000*(rest_high - rest_low)
