* A current has started once it stays within 2% of its bias value, taken as its mean over a
* window in the FG reset. The latest of ibout and the three diode feeds is the figure. Each
* search starts from a sentinel, because a failed measure keeps its old value.

let i_ib = i(vib)
let i_n2 = i(v.xdut.vfeed_n2)
let i_n4 = i(v.xdut.vfeed_n4)
let i_n6 = i(v.xdut.vfeed_n6)

* FROM THE SUPPLY
let startup = 0
let started = 1
foreach line ib n2 n4 n6
  let current = i_$line
  meas tran final avg current from=1.1m to=1.4m
  let band = abs(current / final - 1)
  let settle = -1
  meas tran settle when band=0.02 cross=last from=10u to=1.4m
  if abs(final) < 1n
    let started = 0
  end
  if settle < 0
    let started = 0
  end
  let settle_us = (settle - 10u) * 1e6
  echo "startup_{$line}_us = $&settle_us"
  if settle_us > startup
    let startup = settle_us
  end
end
if started > 0
  echo "startup_us = $&startup"
else
  echo "start-up from the supply not measured: a current did not settle above 1 nA"
end

* FROM POWER-DOWN
let wake = 0
let started = 1
let t_release = t_pd + 0.2m + 5n
let t_from = t_pd + 1.1m
let t_to = t_pd + 1.4m
foreach line ib n2 n4 n6
  let current = i_$line
  meas tran final avg current from=$&t_from to=$&t_to
  let band = abs(current / final - 1)
  let settle = -1
  meas tran settle when band=0.02 cross=last from=$&t_release to=$&t_to
  if abs(final) < 1n
    let started = 0
  end
  if settle < 0
    let started = 0
  end
  let settle_us = (settle - t_release) * 1e6
  echo "wake_{$line}_us = $&settle_us"
  if settle_us > wake
    let wake = settle_us
  end
end
if started > 0
  echo "wake_us = $&wake"
else
  echo "wake from power-down not measured: a current did not settle above 1 nA"
end
