let out = v(vout) - v(vmid)
meas tran low_base find out at=2.045m
meas tran low_step find out at=2.145m
meas tran high_base find out at=5.395m
meas tran high_step find out at=5.495m
let step_low = (low_step - low_base) / 0.05
let step_high = (high_step - high_base) / 0.05
let sine = out * sin(2 * pi * 12e3 * (time - 2200.0e-6))
let cosine = out * cos(2 * pi * 12e3 * (time - 2200.0e-6))
meas tran slow12 integ sine from=2366.7u to=2616.7u
meas tran clow12 integ cosine from=2366.7u to=2616.7u
let gain_low_12khz = 2 * sqrt(slow12^2 + clow12^2) / (250.000e-6 * 0.05 * step_low)
echo "gain_low_12khz = $&gain_low_12khz"
let sine = out * sin(2 * pi * 16e3 * (time - 2636.7e-6))
let cosine = out * cos(2 * pi * 16e3 * (time - 2636.7e-6))
meas tran slow16 integ sine from=2761.7u to=2949.2u
meas tran clow16 integ cosine from=2761.7u to=2949.2u
let gain_low_16khz = 2 * sqrt(slow16^2 + clow16^2) / (187.500e-6 * 0.05 * step_low)
echo "gain_low_16khz = $&gain_low_16khz"
let sine = out * sin(2 * pi * 22e3 * (time - 2969.2e-6))
let cosine = out * cos(2 * pi * 22e3 * (time - 2969.2e-6))
meas tran slow22 integ sine from=3060.1u to=3196.4u
meas tran clow22 integ cosine from=3060.1u to=3196.4u
let gain_low_22khz = 2 * sqrt(slow22^2 + clow22^2) / (136.364e-6 * 0.05 * step_low)
echo "gain_low_22khz = $&gain_low_22khz"
let sine = out * sin(2 * pi * 30e3 * (time - 3216.4e-6))
let cosine = out * cos(2 * pi * 30e3 * (time - 3216.4e-6))
meas tran slow30 integ sine from=3283.1u to=3383.1u
meas tran clow30 integ cosine from=3283.1u to=3383.1u
let gain_low_30khz = 2 * sqrt(slow30^2 + clow30^2) / (100.000e-6 * 0.05 * step_low)
echo "gain_low_30khz = $&gain_low_30khz"
let sine = out * sin(2 * pi * 30e3 * (time - 5600.0e-6))
let cosine = out * cos(2 * pi * 30e3 * (time - 5600.0e-6))
meas tran shigh30 integ sine from=5666.7u to=5766.7u
meas tran chigh30 integ cosine from=5666.7u to=5766.7u
let gain_high_30khz = 2 * sqrt(shigh30^2 + chigh30^2) / (100.000e-6 * 0.05 * step_high)
echo "gain_high_30khz = $&gain_high_30khz"
let sine = out * sin(2 * pi * 45e3 * (time - 5786.7e-6))
let cosine = out * cos(2 * pi * 45e3 * (time - 5786.7e-6))
meas tran shigh45 integ sine from=5831.1u to=5897.8u
meas tran chigh45 integ cosine from=5831.1u to=5897.8u
let gain_high_45khz = 2 * sqrt(shigh45^2 + chigh45^2) / (66.667e-6 * 0.05 * step_high)
echo "gain_high_45khz = $&gain_high_45khz"
let sine = out * sin(2 * pi * 60e3 * (time - 5917.8e-6))
let cosine = out * cos(2 * pi * 60e3 * (time - 5917.8e-6))
meas tran shigh60 integ sine from=5951.1u to=6001.1u
meas tran chigh60 integ cosine from=5951.1u to=6001.1u
let gain_high_60khz = 2 * sqrt(shigh60^2 + chigh60^2) / (50.000e-6 * 0.05 * step_high)
echo "gain_high_60khz = $&gain_high_60khz"
let sine = out * sin(2 * pi * 80e3 * (time - 6021.1e-6))
let cosine = out * cos(2 * pi * 80e3 * (time - 6021.1e-6))
meas tran shigh80 integ sine from=6046.1u to=6083.6u
meas tran chigh80 integ cosine from=6046.1u to=6083.6u
let gain_high_80khz = 2 * sqrt(shigh80^2 + chigh80^2) / (37.500e-6 * 0.05 * step_high)
echo "gain_high_80khz = $&gain_high_80khz"

* BURSTS FROM READY
* Their windows count from the ready times that the deck passes as ready_low and ready_high.
let burst_start = ready_low + 1603.1e-6
let window_start = burst_start + 44.4444e-6
let window_end = burst_start + 111.1111e-6
let sine = out * sin(2 * pi * 45e3 * (time - burst_start))
let cosine = out * cos(2 * pi * 45e3 * (time - burst_start))
meas tran slow45 integ sine from=$&window_start to=$&window_end
meas tran clow45 integ cosine from=$&window_start to=$&window_end
let gain_low_45khz = 2 * sqrt(slow45^2 + clow45^2) / (66.6667e-6 * 0.05 * step_low)
echo "gain_low_45khz = $&gain_low_45khz"
let burst_start = ready_low + 1734.2e-6
let window_start = burst_start + 33.3333e-6
let window_end = burst_start + 83.3333e-6
let sine = out * sin(2 * pi * 60e3 * (time - burst_start))
let cosine = out * cos(2 * pi * 60e3 * (time - burst_start))
meas tran slow60 integ sine from=$&window_start to=$&window_end
meas tran clow60 integ cosine from=$&window_start to=$&window_end
let gain_low_60khz = 2 * sqrt(slow60^2 + clow60^2) / (50.0000e-6 * 0.05 * step_low)
echo "gain_low_60khz = $&gain_low_60khz"
let burst_start = ready_high + 803.6e-6
let window_start = burst_start + 18.1818e-6
let window_end = burst_start + 45.4545e-6
let sine = out * sin(2 * pi * 110e3 * (time - burst_start))
let cosine = out * cos(2 * pi * 110e3 * (time - burst_start))
meas tran shigh110 integ sine from=$&window_start to=$&window_end
meas tran chigh110 integ cosine from=$&window_start to=$&window_end
let gain_high_110khz = 2 * sqrt(shigh110^2 + chigh110^2) / (27.2727e-6 * 0.05 * step_high)
echo "gain_high_110khz = $&gain_high_110khz"
let burst_start = ready_high + 869.1e-6
let window_start = burst_start + 13.3333e-6
let window_end = burst_start + 33.3333e-6
let sine = out * sin(2 * pi * 150e3 * (time - burst_start))
let cosine = out * cos(2 * pi * 150e3 * (time - burst_start))
meas tran shigh150 integ sine from=$&window_start to=$&window_end
meas tran chigh150 integ cosine from=$&window_start to=$&window_end
let gain_high_150khz = 2 * sqrt(shigh150^2 + chigh150^2) / (20.0000e-6 * 0.05 * step_high)
echo "gain_high_150khz = $&gain_high_150khz"
