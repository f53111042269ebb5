let out = v(vout) - v(vmid)
let t_point = t_low + 45.0u
meas tran low_base find out at=$&t_point
let t_point = t_low + 145.0u
meas tran low_step find out at=$&t_point
let t_point = t_high - 5.0u
meas tran high_base find out at=$&t_point
let t_point = t_high + 95.0u
meas tran high_step find out at=$&t_point
let step_low = (low_step - low_base) / 0.05
let step_high = (high_step - high_base) / 0.05
let sine = out * sin(2 * pi * 12e3 * (time - (t_low + 200.0u)))
let cosine = out * cos(2 * pi * 12e3 * (time - (t_low + 200.0u)))
let t_from = t_low + 366.7u
let t_to = t_low + 616.7u
meas tran slow12 integ sine from=$&t_from to=$&t_to
meas tran clow12 integ cosine from=$&t_from to=$&t_to
let gain_low_12khz = 2 * sqrt(slow12^2 + clow12^2) / (250.000e-6 * 0.05 * step_low)
echo "gain_low_12khz = $&gain_low_12khz"
let sine = out * sin(2 * pi * 16e3 * (time - (t_low + 636.7u)))
let cosine = out * cos(2 * pi * 16e3 * (time - (t_low + 636.7u)))
let t_from = t_low + 761.7u
let t_to = t_low + 949.2u
meas tran slow16 integ sine from=$&t_from to=$&t_to
meas tran clow16 integ cosine from=$&t_from to=$&t_to
let gain_low_16khz = 2 * sqrt(slow16^2 + clow16^2) / (187.500e-6 * 0.05 * step_low)
echo "gain_low_16khz = $&gain_low_16khz"
let sine = out * sin(2 * pi * 22e3 * (time - (t_low + 969.2u)))
let cosine = out * cos(2 * pi * 22e3 * (time - (t_low + 969.2u)))
let t_from = t_low + 1060.1u
let t_to = t_low + 1196.4u
meas tran slow22 integ sine from=$&t_from to=$&t_to
meas tran clow22 integ cosine from=$&t_from to=$&t_to
let gain_low_22khz = 2 * sqrt(slow22^2 + clow22^2) / (136.364e-6 * 0.05 * step_low)
echo "gain_low_22khz = $&gain_low_22khz"
let sine = out * sin(2 * pi * 30e3 * (time - (t_low + 1216.4u)))
let cosine = out * cos(2 * pi * 30e3 * (time - (t_low + 1216.4u)))
let t_from = t_low + 1283.1u
let t_to = t_low + 1383.1u
meas tran slow30 integ sine from=$&t_from to=$&t_to
meas tran clow30 integ cosine from=$&t_from to=$&t_to
let gain_low_30khz = 2 * sqrt(slow30^2 + clow30^2) / (100.000e-6 * 0.05 * step_low)
echo "gain_low_30khz = $&gain_low_30khz"
let sine = out * sin(2 * pi * 30e3 * (time - (t_high + 200.0u)))
let cosine = out * cos(2 * pi * 30e3 * (time - (t_high + 200.0u)))
let t_from = t_high + 266.7u
let t_to = t_high + 366.7u
meas tran shigh30 integ sine from=$&t_from to=$&t_to
meas tran chigh30 integ cosine from=$&t_from to=$&t_to
let gain_high_30khz = 2 * sqrt(shigh30^2 + chigh30^2) / (100.000e-6 * 0.05 * step_high)
echo "gain_high_30khz = $&gain_high_30khz"
let sine = out * sin(2 * pi * 45e3 * (time - (t_high + 386.7u)))
let cosine = out * cos(2 * pi * 45e3 * (time - (t_high + 386.7u)))
let t_from = t_high + 431.1u
let t_to = t_high + 497.8u
meas tran shigh45 integ sine from=$&t_from to=$&t_to
meas tran chigh45 integ cosine from=$&t_from to=$&t_to
let gain_high_45khz = 2 * sqrt(shigh45^2 + chigh45^2) / (66.667e-6 * 0.05 * step_high)
echo "gain_high_45khz = $&gain_high_45khz"
let sine = out * sin(2 * pi * 60e3 * (time - (t_high + 517.8u)))
let cosine = out * cos(2 * pi * 60e3 * (time - (t_high + 517.8u)))
let t_from = t_high + 551.1u
let t_to = t_high + 601.1u
meas tran shigh60 integ sine from=$&t_from to=$&t_to
meas tran chigh60 integ cosine from=$&t_from to=$&t_to
let gain_high_60khz = 2 * sqrt(shigh60^2 + chigh60^2) / (50.000e-6 * 0.05 * step_high)
echo "gain_high_60khz = $&gain_high_60khz"
let sine = out * sin(2 * pi * 80e3 * (time - (t_high + 621.1u)))
let cosine = out * cos(2 * pi * 80e3 * (time - (t_high + 621.1u)))
let t_from = t_high + 646.1u
let t_to = t_high + 683.6u
meas tran shigh80 integ sine from=$&t_from to=$&t_to
meas tran chigh80 integ cosine from=$&t_from to=$&t_to
let gain_high_80khz = 2 * sqrt(shigh80^2 + chigh80^2) / (37.500e-6 * 0.05 * step_high)
echo "gain_high_80khz = $&gain_high_80khz"

* FAST-CORNER BURSTS
* Their windows count from the burst times that the deck passes as t_low and t_high.
let burst_start = t_low + 1403.1e-6
let window_start = burst_start + 44.4444e-6
let window_end = burst_start + 111.1111e-6
let sine = out * sin(2 * pi * 45e3 * (time - burst_start))
let cosine = out * cos(2 * pi * 45e3 * (time - burst_start))
meas tran slow45 integ sine from=$&window_start to=$&window_end
meas tran clow45 integ cosine from=$&window_start to=$&window_end
let gain_low_45khz = 2 * sqrt(slow45^2 + clow45^2) / (66.6667e-6 * 0.05 * step_low)
echo "gain_low_45khz = $&gain_low_45khz"
let burst_start = t_low + 1534.2e-6
let window_start = burst_start + 33.3333e-6
let window_end = burst_start + 83.3333e-6
let sine = out * sin(2 * pi * 60e3 * (time - burst_start))
let cosine = out * cos(2 * pi * 60e3 * (time - burst_start))
meas tran slow60 integ sine from=$&window_start to=$&window_end
meas tran clow60 integ cosine from=$&window_start to=$&window_end
let gain_low_60khz = 2 * sqrt(slow60^2 + clow60^2) / (50.0000e-6 * 0.05 * step_low)
echo "gain_low_60khz = $&gain_low_60khz"
let burst_start = t_high + 703.6e-6
let window_start = burst_start + 18.1818e-6
let window_end = burst_start + 45.4545e-6
let sine = out * sin(2 * pi * 110e3 * (time - burst_start))
let cosine = out * cos(2 * pi * 110e3 * (time - burst_start))
meas tran shigh110 integ sine from=$&window_start to=$&window_end
meas tran chigh110 integ cosine from=$&window_start to=$&window_end
let gain_high_110khz = 2 * sqrt(shigh110^2 + chigh110^2) / (27.2727e-6 * 0.05 * step_high)
echo "gain_high_110khz = $&gain_high_110khz"
let burst_start = t_high + 769.1e-6
let window_start = burst_start + 13.3333e-6
let window_end = burst_start + 33.3333e-6
let sine = out * sin(2 * pi * 150e3 * (time - burst_start))
let cosine = out * cos(2 * pi * 150e3 * (time - burst_start))
meas tran shigh150 integ sine from=$&window_start to=$&window_end
meas tran chigh150 integ cosine from=$&window_start to=$&window_end
let gain_high_150khz = 2 * sqrt(shigh150^2 + chigh150^2) / (20.0000e-6 * 0.05 * step_high)
echo "gain_high_150khz = $&gain_high_150khz"
