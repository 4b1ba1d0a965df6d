let error = abs(v(out) - target)
meas tran worst_error max error from=$&window_start to=$&window_end
meas tran end_error find error at=$&window_end

* out of the band at the window's end means it never settled, so the whole window is reported
if worst_error < band
  let settle_us = 0
else
  if end_error ge band
    let settle_us = (window_end - window_start)*1e6
  else
    meas tran band_entry when error=$&band cross=last from=$&window_start to=$&window_end
    let settle_us = (band_entry - window_start)*1e6
  end
end

let tail_start = window_end - 1u
meas tran tail_high max v(out) from=$&tail_start to=$&window_end
meas tran tail_low min v(out) from=$&tail_start to=$&window_end
let tail_mv = 1000*(tail_high - tail_low)
