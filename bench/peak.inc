meas tran out_peak max v(out) from=$&peak_start to=$&peak_end
let peak_pct = 100*(out_peak/target - 1)
