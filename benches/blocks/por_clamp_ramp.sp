power-on clamp, VDDH ramp then slow VDDL ramp up and down
* ======================================================================
* por_clamp_ramp.sp  release, trip and current of the clamp
* ======================================================================
.csparam vdd={vdd}
.csparam vddh_level={vddh}

* ----------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------
* VDDH up over 10 us with VDDL at 0, then VDDL up over 100 us, held
* for 20 us and down over 100 us.
VH    VDDH_S  0      PWL(0 0 10u {vddh})
RH    VDDH_S  VDDH   10
VL    VDDL_S  0      PWL(0 0 30u 0 130u {vdd} 150u {vdd} 250u 0)
RL    VDDL_S  VDDL   10

* ----------------------------------------------------------------------
* cell under test
* ----------------------------------------------------------------------
XDUT  VDDL HOLD HOLD_N VDDH 0  por_clamp

* ----------------------------------------------------------------------
* hold inputs of the channel and wire
* ----------------------------------------------------------------------
XHN   0     HOLD    0     0     sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XHP   VDDH  HOLD    VDDH  VDDH  sg13_hv_pmos w=2u l=0.5u ng=1 m=4
XNN   0     HOLD_N  0     0     sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XNP   VDDH  HOLD_N  VDDH  VDDH  sg13_hv_pmos w=2u l=0.5u ng=1 m=4
XWH   HOLD    0  cparasitic C=20f
XWN   HOLD_N  0  cparasitic C=20f

.option method=gear reltol=1e-4

.control
save v(vddl) v(vddh) v(hold) v(hold_n) i(vh) i(vl)
tran 10n 260u

* ----------------------------------------------------------------------
* thresholds
* ----------------------------------------------------------------------
let half = vddh_level/2
let release   = -1
let trip      = -1
let t_release = -1
let hold_min  = -1
let lag       = -9
let holdn_max = -1
meas tran t_release when v(hold)=$&half fall=1 td=20u > /dev/null
meas tran release   find v(vddl) when v(hold)=$&half fall=1 td=20u > /dev/null
meas tran trip      find v(vddl) when v(hold)=$&half rise=1 td=140u > /dev/null
if t_release <= 0 | release <= 0 | trip <= 0
  echo "error: HOLD did not release and trip once each"
  quit 1
end

* ----------------------------------------------------------------------
* hold levels
* ----------------------------------------------------------------------
* The level window ends 20 mV of VDDL short of the release, where HOLD
* starts to fall by design.
let ramp_lag = v(vddh) - v(hold)
let below    = release - 0.02
let t_below  = -1
meas tran t_below   when v(vddl)=$&below rise=1 > /dev/null
if t_below <= 30u
  echo "error: VDDL never came near the release"
  quit 1
end
meas tran lag       max ramp_lag from=0 to=10u > /dev/null
meas tran hold_min  min v(hold) from=30u to=$&t_below > /dev/null
meas tran holdn_max max v(hold_n) from=0 to=$&t_below > /dev/null
if lag < -5 | hold_min <= 0 | holdn_max < 0
  echo "error: HOLD or HOLD_N level measure failed"
  quit 1
end

let release_v   = release
let trip_v      = trip
let hyst_mv     = (release - trip)*1e3
let hold_min_v  = hold_min
let hold_lag_v  = lag
let holdn_max_v = holdn_max
echo "release_v = $&release_v"
echo "trip_v = $&trip_v"
echo "hyst_mv = $&hyst_mv"
echo "hold_min_v = $&hold_min_v"
echo "hold_lag_v = $&hold_lag_v"
echo "holdn_max_v = $&holdn_max_v"

* ----------------------------------------------------------------------
* supply current, largest 1 us average
* ----------------------------------------------------------------------
let supply = -(i(vh) + i(vl))
linearize supply
let charge = integ(supply)
let points = length(charge)
let window = floor(1e-6/(time[1] - time[0]) + 0.5)
let last   = points - 1
let first  = points - 1 - window
if points < 1000 | window < 10
  echo "error: current record too short"
  quit 1
end
let average = (charge[$&window,$&last] - charge[0,$&first])/1e-6

let iddh_max_ua = vecmax(average)*1e6
echo "iddh_max_ua = $&iddh_max_ua"
quit 0
.endc
.end
