LILAC output buffer bench
* ==============================================================================
* outbuf.sp  output buffer at 3.0 GHz into the serializer load
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vload    vdd_load 0  {vdd}
Ven      en       0  {vdd}
Ibias    0        ibias  25u

* ------------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------------
Vtank_p  tank_p   0  SIN(0.9 0.6 3G 0 0 0)
Vtank_n  tank_n   0  SIN(0.9 0.6 3G 0 0 180)
Rsrc_p   tank_p   inp  50
Rsrc_n   tank_n   inn  50

* ------------------------------------------------------------------------------
* Buffer under test
* ------------------------------------------------------------------------------
Xbuffer  inp inn en ibias clk_p clk_n vdd 0  lilac_outbuf

* ------------------------------------------------------------------------------
* Serializer input load
* ------------------------------------------------------------------------------
Xload_p  clk_p  0 0 vdd_load vdd_load  load_out_p  sky130_fd_sc_hd__clkinv_4
Xload_n  clk_n  0 0 vdd_load vdd_load  load_out_n  sky130_fd_sc_hd__clkinv_4
Cwire_p  clk_p  0  40f
Cwire_n  clk_n  0  40f

.options method=trap
.tran 6.667p 12n 0 6.667p

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
.control
run

let window_start = 8n
let window_stop  = 8n + 10/3G

* Preset every measure to an impossible value so that a failed meas stops the run.
let supply = -1
meas tran supply avg v(vdd) from=$&window_start to=$&window_stop
if supply < 0
  echo "ERROR: supply measure failed"
  quit 1
end
let half = supply/2

* duty cycle of each side, edge by edge
foreach side clk_p clk_n
  let high = 0
  let first_rise = -1
  meas tran first_rise when v($side)=$&half rise=1 td=$&window_start
  if first_rise < 0
    echo "ERROR: no rising edge on $side"
    quit 1
  end
  let edge_rise = first_rise
  repeat 10
    let edge_fall = -1
    meas tran edge_fall when v($side)=$&half fall=1 td=$&edge_rise
    let next_rise = -1
    meas tran next_rise when v($side)=$&half rise=1 td=$&edge_fall
    if edge_fall < 0
      echo "ERROR: missing falling edge on $side"
      quit 1
    end
    if next_rise < 0
      echo "ERROR: missing rising edge on $side"
      quit 1
    end
    let high = high + edge_fall - edge_rise
    let edge_rise = next_rise
  end
  let duty_{$side} = 100*high/(edge_rise - first_rise)

  let top = -1
  let bottom = 1e3
  meas tran top max v($side) from=$&window_start to=$&window_stop
  meas tran bottom min v($side) from=$&window_start to=$&window_stop
  if top < 0
    echo "ERROR: swing measure failed on $side"
    quit 1
  end
  if bottom > supply
    echo "ERROR: swing measure failed on $side"
    quit 1
  end
  let swing_{$side} = 100*(top - bottom)/supply
end

let supply_current = 1
meas tran supply_current avg i(Vdd) from=$&window_start to=$&window_stop
if supply_current > 0
  echo "ERROR: supply current measure failed"
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let duty_pct = duty_clk_p
if abs(duty_clk_n - 50) > abs(duty_clk_p - 50)
  let duty_pct = duty_clk_n
end
let swing_pct = swing_clk_p
if swing_clk_n < swing_clk_p
  let swing_pct = swing_clk_n
end
let idd_ma = -1000*supply_current

echo "duty_pct = $&duty_pct"
echo "swing_pct = $&swing_pct"
echo "idd_ma = $&idd_ma"
.endc

.end
