let t_to = t_start + 2m
meas tran supply avg i(vsupply) from=$&t_start to=$&t_to
meas tran volts avg v(vdd) from=$&t_start to=$&t_to
let power_uw = -1e6 * supply * volts
let idd_na = -1e9 * supply
echo "idd_na = $&idd_na"
echo "power_uw = $&power_uw"
