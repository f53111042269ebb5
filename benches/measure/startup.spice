* A current has started once it stays within 2% of its bias value, taken as its mean over a
* window in the FG reset. The latest of ibout and the three diode feeds is the figure, counted
* from the supply reaching its final value (startup) and from the release of pd (wake). Each
* search starts from a sentinel, because a failed measure keeps its old value.

let i_ib = i(vib)
let i_n2 = i(v.xdut.vfeed_n2)
let i_n4 = i(v.xdut.vfeed_n4)
let i_n6 = i(v.xdut.vfeed_n6)
let zero_startup = 10u
let zero_wake = t_pd + 0.2m + 5n
let window_startup = 1.1m
let window_wake = t_pd + 1.1m

foreach phase startup wake
  let t_zero = zero_$phase
  let t_from = window_$phase
  let t_to = t_from + 0.3m
  let latest = 0
  let started = 1
  foreach line ib n2 n4 n6
    let current = i_$line
    meas tran final avg current from=$&t_from to=$&t_to
    let band = abs(current / final - 1)
    let settle = -1
    meas tran settle when band=0.02 cross=last from=$&t_zero to=$&t_to
    if abs(final) < 1n
      let started = 0
    end
    if settle < 0
      let started = 0
    end
    let settle_us = (settle - t_zero) * 1e6
    echo "{$phase}_{$line}_us = $&settle_us"
    if settle_us > latest
      let latest = settle_us
    end
  end
  if started > 0
    echo "{$phase}_us = $&latest"
  else
    echo "$phase not measured: a current did not settle above 1 nA"
  end
end
