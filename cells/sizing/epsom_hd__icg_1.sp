Clock gate sizing bench
.include corner.spice
.include cell.spice

* SUPPLIES
vpwr vpwr 0 {supply}
vgnd vgnd 0 0

* CLK AND GATE SEQUENCE
* Seven phases of 2 ns with 50 ps edges. CLK is high in phases 1, 3 and 5. GATE is 1 while
* the latch is open in phases 0 and 4 and 0 in phase 2, so GCLK pulses in phases 1 and 5
* and stays low in phase 3. GATE turns over in the middle of phases 1 and 3, while the
* latch is closed, and GCLK must not follow.
vclk clk vgnd pwl(0 0 2n 0 2.05n {supply} 4n {supply} 4.05n 0 6n 0 6.05n {supply} 8n {supply}
+ 8.05n 0 10n 0 10.05n {supply} 12n {supply} 12.05n 0)
vgate gate vgnd pwl(0 {supply} 3n {supply} 3.05n 0 7n 0 7.05n {supply})

* CELL UNDER TEST
* GCLK carries 5 fF, about two clock pins of the kit's _1 latches with their wire.
xgate clk gate vgnd vgnd vpwr vpwr gclk epsom_hd__icg_1
cgclk gclk vgnd 5f

.control
set num_threads=1
tran 5p 14n 0 5p
let half = supply/2

* delays from the CLK midpoint, 25 ps into each ramp
meas tran clk_to_gclk_rise trig at=2.025n targ v(gclk) val=$&half rise=1 td=2n
meas tran clk_to_gclk_fall trig at=4.025n targ v(gclk) val=$&half fall=1 td=4n

* A measurement that fails leaves no vector, and the unlet keeps an earlier delay from
* standing in for it, so the printed value is empty and the runner rejects it.
set suffix = _ps
foreach delay clk_to_gclk_rise clk_to_gclk_fall
  unlet delay_ps
  let delay_ps = $delay*1e12
  echo "$delay$suffix = $&delay_ps"
end

* settled levels at the end of every phase
* Each error is set to the full miss before its measurement is used, so a phase that
* cannot be read counts as the worst miss.
compose gclk_want values 0 1 0 0 0 1 0
compose enable_want values 1 1 0 0 1 1 1
let gclk_settle_error = 0
let enable_settle_error = 0
let phase = 0
while phase lt 7
  let settled = (phase + 1)*2n - 10p
  unlet level_gclk level_enable
  meas tran level_gclk find v(gclk) at=$&settled
  meas tran level_enable find v(xgate.enable) at=$&settled
  let gclk_error = 1
  let enable_error = 1
  let gclk_error = abs(level_gclk - supply*gclk_want[phase])/supply
  let enable_error = abs(level_enable - supply*enable_want[phase])/supply
  if gclk_error gt gclk_settle_error
    let gclk_settle_error = gclk_error
  end
  if enable_error gt enable_settle_error
    let enable_settle_error = enable_error
  end
  let phase = phase + 1
end
echo "gclk_settle_error = $&gclk_settle_error"
echo "enable_settle_error = $&enable_settle_error"

* worst excursion of GCLK while GATE turns over behind the closed latch
unlet pulse_low stopped_high
meas tran pulse_low min v(gclk) from=2.5n to=4n
meas tran stopped_high max v(gclk) from=6n to=8n
let gclk_hold_error = 1
let gclk_hold_error = max(supply - pulse_low, stopped_high)/supply
echo "gclk_hold_error = $&gclk_hold_error"
.endc
.end
