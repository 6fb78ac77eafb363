DIL NAND2 sizing bench
.include corner.spice
.include cell.spice

* SUPPLIES
vpwr vpwr 0 {supply}
vgnd vgnd 0 0
vhigh high 0 {supply}

* Pins: A1 A1_N A2 A2_N B1 B1_N B2 B2_N VGND VNB VPB VPWR Y1 Y1_N Y2 Y2_N

* CONTESTED LEVELS
* Each instance has legal inputs that turn one pull-down on, and holds at 0 V the output that
* gates the pull-up it fights, so that pull-up stays fully on as at the start of a flip.
xy1_stack high vgnd high vgnd high vgnd high vgnd vgnd vgnd vpwr vpwr
+ y1_stack float_y1_stack_a float_y1_stack_b hold_y1_stack epsom_hd__dilnand2_1
vhold_y1_stack hold_y1_stack 0 0
xy2_stack high vgnd high vgnd high vgnd high vgnd vgnd vgnd vpwr vpwr
+ float_y2_stack_a hold_y2_stack y2_stack float_y2_stack_b epsom_hd__dilnand2_1
vhold_y2_stack hold_y2_stack 0 0
xy1_n_by_a1_n vgnd high vgnd high high vgnd high vgnd vgnd vgnd vpwr vpwr
+ hold_y1_n_by_a1_n y1_n_by_a1_n float_y1_n_by_a1_n_a float_y1_n_by_a1_n_b epsom_hd__dilnand2_1
vhold_y1_n_by_a1_n hold_y1_n_by_a1_n 0 0
xy1_n_by_b1_n high vgnd high vgnd vgnd high vgnd high vgnd vgnd vpwr vpwr
+ hold_y1_n_by_b1_n y1_n_by_b1_n float_y1_n_by_b1_n_a float_y1_n_by_b1_n_b epsom_hd__dilnand2_1
vhold_y1_n_by_b1_n hold_y1_n_by_b1_n 0 0
xy2_n_by_a2_n vgnd high vgnd high high vgnd high vgnd vgnd vgnd vpwr vpwr
+ float_y2_n_by_a2_n_a float_y2_n_by_a2_n_b hold_y2_n_by_a2_n y2_n_by_a2_n epsom_hd__dilnand2_1
vhold_y2_n_by_a2_n hold_y2_n_by_a2_n 0 0
xy2_n_by_b2_n high vgnd high vgnd vgnd high vgnd high vgnd vgnd vpwr vpwr
+ float_y2_n_by_b2_n_a float_y2_n_by_b2_n_b hold_y2_n_by_b2_n y2_n_by_b2_n epsom_hd__dilnand2_1
vhold_y2_n_by_b2_n hold_y2_n_by_b2_n 0 0

* COPIES THAT DISAGREE
* A1 = 0 with A2 = B1 = B2 = 1 lies outside the legal inputs. Y2 is then pulled down against
* a pull-up that stays on, and its level is printed only to show why the copies must agree.
xdisagree vgnd high high vgnd high vgnd high vgnd vgnd vgnd vpwr vpwr
+ y1_disagree y1_n_disagree y2_disagree y2_n_disagree epsom_hd__dilnand2_1

* INPUT SEQUENCE
* States of A B every 2 ns: 00 01 00 10 00 11 01 10 01 11 10 11 00. The walk takes each of the
* twelve legal changes once, four of them with both pairs switching together. Both copies of
* each input come from one source, so they always agree.
va a vgnd pwl(0 0 6n 0 6.05n {supply} 8n {supply} 8.05n 0 10n 0 10.05n {supply}
+ 12n {supply} 12.05n 0 14n 0 14.05n {supply} 16n {supply} 16.05n 0 18n 0 18.05n {supply}
+ 24n {supply} 24.05n 0)
vb b vgnd pwl(0 0 2n 0 2.05n {supply} 4n {supply} 4.05n 0 10n 0 10.05n {supply}
+ 14n {supply} 14.05n 0 16n 0 16.05n {supply} 20n {supply} 20.05n 0 22n 0 22.05n {supply}
+ 24n {supply} 24.05n 0)
ea_n a_n vgnd vpwr a 1
eb_n b_n vgnd vpwr b 1

* CELL UNDER TEST
* Each output carries 2 fF, about one input of the next DIL gate with its wire.
xswitch a a_n a a_n b b_n b b_n vgnd vgnd vpwr vpwr y1 y1_n y2 y2_n epsom_hd__dilnand2_1
cy1 y1 vgnd 2f
cy1_n y1_n vgnd 2f
cy2 y2 vgnd 2f
cy2_n y2_n vgnd 2f

.control
set num_threads=1

* CONTESTED LEVELS
op
set volts = _v
set share = _fraction
foreach node y1_stack y2_stack y1_n_by_a1_n y1_n_by_b1_n y2_n_by_a2_n y2_n_by_b2_n y2_disagree
  unlet level fraction
  let level = v($node)
  let fraction = level/supply
  echo "$node$volts = $&level"
  echo "$node$share = $&fraction"
end

* SWITCHING
tran 5p 26n 0 5p
let half = supply/2

* delays from the input midpoint, 25 ps into each ramp
meas tran y1_fall_00_11 trig at=10.025n targ v(y1) val=$&half fall=1 td=10n
meas tran y1_n_rise_00_11 trig at=10.025n targ v(y1_n) val=$&half rise=1 td=10n
meas tran y2_fall_00_11 trig at=10.025n targ v(y2) val=$&half fall=1 td=10n
meas tran y2_n_rise_00_11 trig at=10.025n targ v(y2_n) val=$&half rise=1 td=10n
meas tran y1_rise_11_01 trig at=12.025n targ v(y1) val=$&half rise=1 td=12n
meas tran y1_n_fall_11_01 trig at=12.025n targ v(y1_n) val=$&half fall=1 td=12n
meas tran y2_rise_11_01 trig at=12.025n targ v(y2) val=$&half rise=1 td=12n
meas tran y2_n_fall_11_01 trig at=12.025n targ v(y2_n) val=$&half fall=1 td=12n
meas tran y1_fall_01_11 trig at=18.025n targ v(y1) val=$&half fall=1 td=18n
meas tran y1_n_rise_01_11 trig at=18.025n targ v(y1_n) val=$&half rise=1 td=18n
meas tran y2_fall_01_11 trig at=18.025n targ v(y2) val=$&half fall=1 td=18n
meas tran y2_n_rise_01_11 trig at=18.025n targ v(y2_n) val=$&half rise=1 td=18n
meas tran y1_rise_11_10 trig at=20.025n targ v(y1) val=$&half rise=1 td=20n
meas tran y1_n_fall_11_10 trig at=20.025n targ v(y1_n) val=$&half fall=1 td=20n
meas tran y2_rise_11_10 trig at=20.025n targ v(y2) val=$&half rise=1 td=20n
meas tran y2_n_fall_11_10 trig at=20.025n targ v(y2_n) val=$&half fall=1 td=20n
meas tran y1_fall_10_11 trig at=22.025n targ v(y1) val=$&half fall=1 td=22n
meas tran y1_n_rise_10_11 trig at=22.025n targ v(y1_n) val=$&half rise=1 td=22n
meas tran y2_fall_10_11 trig at=22.025n targ v(y2) val=$&half fall=1 td=22n
meas tran y2_n_rise_10_11 trig at=22.025n targ v(y2_n) val=$&half rise=1 td=22n
meas tran y1_rise_11_00 trig at=24.025n targ v(y1) val=$&half rise=1 td=24n
meas tran y1_n_fall_11_00 trig at=24.025n targ v(y1_n) val=$&half fall=1 td=24n
meas tran y2_rise_11_00 trig at=24.025n targ v(y2) val=$&half rise=1 td=24n
meas tran y2_n_fall_11_00 trig at=24.025n targ v(y2_n) val=$&half fall=1 td=24n

* A measurement that fails leaves no vector, and the unlet keeps an earlier delay from
* standing in for it, so the printed value is empty and the runner rejects it.
set suffix = _ps
foreach delay y1_fall_00_11 y1_n_rise_00_11 y2_fall_00_11 y2_n_rise_00_11 y1_rise_11_01 y1_n_fall_11_01 y2_rise_11_01 y2_n_fall_11_01 y1_fall_01_11 y1_n_rise_01_11 y2_fall_01_11 y2_n_rise_01_11
  unlet delay_ps
  let delay_ps = $delay*1e12
  echo "$delay$suffix = $&delay_ps"
end
foreach delay y1_rise_11_10 y1_n_fall_11_10 y2_rise_11_10 y2_n_fall_11_10 y1_fall_10_11 y1_n_rise_10_11 y2_fall_10_11 y2_n_rise_10_11 y1_rise_11_00 y1_n_fall_11_00 y2_rise_11_00 y2_n_fall_11_00
  unlet delay_ps
  let delay_ps = $delay*1e12
  echo "$delay$suffix = $&delay_ps"
end

* settled levels at the end of every state
* Each error starts at the full supply and is only lowered by a level that was measured, so a
* state whose measurement fails counts as the worst miss.
let y1_settle_error = 0
let y1_n_settle_error = 0
let y2_settle_error = 0
let y2_n_settle_error = 0
let state = 0
while state < 13
  let settled = (state + 1)*2n - 10p
  unlet level_a level_b level_y1 level_y1_n level_y2 level_y2_n y_want
  meas tran level_a find v(a) at=$&settled
  meas tran level_b find v(b) at=$&settled
  meas tran level_y1 find v(y1) at=$&settled
  meas tran level_y1_n find v(y1_n) at=$&settled
  meas tran level_y2 find v(y2) at=$&settled
  meas tran level_y2_n find v(y2_n) at=$&settled
  let y_want = supply*(1 - (level_a gt half)*(level_b gt half))
  let y1_error = 1
  let y1_n_error = 1
  let y2_error = 1
  let y2_n_error = 1
  let y1_error = abs(level_y1 - y_want)/supply
  let y1_n_error = abs(level_y1_n - (supply - y_want))/supply
  let y2_error = abs(level_y2 - y_want)/supply
  let y2_n_error = abs(level_y2_n - (supply - y_want))/supply
  if y1_error > y1_settle_error
    let y1_settle_error = y1_error
  end
  if y1_n_error > y1_n_settle_error
    let y1_n_settle_error = y1_n_error
  end
  if y2_error > y2_settle_error
    let y2_settle_error = y2_error
  end
  if y2_n_error > y2_n_settle_error
    let y2_n_settle_error = y2_n_error
  end
  let state = state + 1
end
echo "y1_settle_error = $&y1_settle_error"
echo "y1_n_settle_error = $&y1_n_settle_error"
echo "y2_settle_error = $&y2_settle_error"
echo "y2_n_settle_error = $&y2_n_settle_error"
.endc
.end
