CVSL NAND2 sizing bench
.include corner.spice
.include cell.spice

* SUPPLIES
vpwr vpwr 0 {supply}
vgnd vgnd 0 0
vhigh high 0 {supply}

* CONTESTED LEVELS
* Each instance turns one pull-down tree on and holds the other output at 0 V, so the
* pull-up on the contested output stays fully on and never lets go as it would in a flip.
xstack high vgnd high vgnd vgnd vgnd vpwr vpwr y_stack hold_stack epsom_hd__cvslnand2_1
vhold_stack hold_stack 0 0
xby_a_n vgnd high high vgnd vgnd vgnd vpwr vpwr hold_a_n y_n_by_a_n epsom_hd__cvslnand2_1
vhold_a_n hold_a_n 0 0
xby_b_n high vgnd vgnd high vgnd vgnd vpwr vpwr hold_b_n y_n_by_b_n epsom_hd__cvslnand2_1
vhold_b_n hold_b_n 0 0

* INPUT SEQUENCE
* States of A B every 2 ns: 00 01 00 10 00 11 01 10 01 11 10 11 00. The walk takes each of the
* twelve legal changes once, four of them with both pairs switching together.
va a vgnd pwl(0 0 6n 0 6.05n {supply} 8n {supply} 8.05n 0 10n 0 10.05n {supply}
+ 12n {supply} 12.05n 0 14n 0 14.05n {supply} 16n {supply} 16.05n 0 18n 0 18.05n {supply}
+ 24n {supply} 24.05n 0)
vb b vgnd pwl(0 0 2n 0 2.05n {supply} 4n {supply} 4.05n 0 10n 0 10.05n {supply}
+ 14n {supply} 14.05n 0 16n 0 16.05n {supply} 20n {supply} 20.05n 0 22n 0 22.05n {supply}
+ 24n {supply} 24.05n 0)
ea_n a_n vgnd vpwr a 1
eb_n b_n vgnd vpwr b 1

* CELL UNDER TEST
* Each output carries 2 fF, about one input of the next CVSL gate with its wire.
xswitch a a_n b b_n vgnd vgnd vpwr vpwr y y_n epsom_hd__cvslnand2_1
cy y vgnd 2f
cy_n y_n vgnd 2f

.control
set num_threads=1

* CONTESTED LEVELS
op
echo "y_stack_v = $&v(y_stack)"
echo "y_n_by_a_n_v = $&v(y_n_by_a_n)"
echo "y_n_by_b_n_v = $&v(y_n_by_b_n)"
let y_stack_fraction = v(y_stack)/supply
let y_n_by_a_n_fraction = v(y_n_by_a_n)/supply
let y_n_by_b_n_fraction = v(y_n_by_b_n)/supply
echo "y_stack_fraction = $&y_stack_fraction"
echo "y_n_by_a_n_fraction = $&y_n_by_a_n_fraction"
echo "y_n_by_b_n_fraction = $&y_n_by_b_n_fraction"

* SWITCHING
tran 5p 26n 0 5p
let half = supply/2

* delays from the input midpoint, 25 ps into each ramp
meas tran y_fall_00_11 trig at=10.025n targ v(y) val=$&half fall=1 td=10n
meas tran y_n_rise_00_11 trig at=10.025n targ v(y_n) val=$&half rise=1 td=10n
meas tran y_rise_11_01 trig at=12.025n targ v(y) val=$&half rise=1 td=12n
meas tran y_n_fall_11_01 trig at=12.025n targ v(y_n) val=$&half fall=1 td=12n
meas tran y_fall_01_11 trig at=18.025n targ v(y) val=$&half fall=1 td=18n
meas tran y_n_rise_01_11 trig at=18.025n targ v(y_n) val=$&half rise=1 td=18n
meas tran y_rise_11_10 trig at=20.025n targ v(y) val=$&half rise=1 td=20n
meas tran y_n_fall_11_10 trig at=20.025n targ v(y_n) val=$&half fall=1 td=20n
meas tran y_fall_10_11 trig at=22.025n targ v(y) val=$&half fall=1 td=22n
meas tran y_n_rise_10_11 trig at=22.025n targ v(y_n) val=$&half rise=1 td=22n
meas tran y_rise_11_00 trig at=24.025n targ v(y) val=$&half rise=1 td=24n
meas tran y_n_fall_11_00 trig at=24.025n targ v(y_n) val=$&half fall=1 td=24n

* A measurement that fails leaves no vector, and the unlet keeps an earlier delay from
* standing in for it, so the printed value is empty and the runner rejects it.
set suffix = _ps
foreach delay y_fall_00_11 y_n_rise_00_11 y_rise_11_01 y_n_fall_11_01 y_fall_01_11 y_n_rise_01_11 y_rise_11_10 y_n_fall_11_10 y_fall_10_11 y_n_rise_10_11 y_rise_11_00 y_n_fall_11_00
  unlet delay_ps
  let delay_ps = $delay*1e12
  echo "$delay$suffix = $&delay_ps"
end

* settled levels at the end of every state
* Each error starts at the full supply and is only lowered by a level that was measured, so a
* state whose measurement fails counts as the worst miss.
let y_settle_error = 0
let y_n_settle_error = 0
let state = 0
while state < 13
  let settled = (state + 1)*2n - 10p
  unlet level_a level_b level_y level_y_n y_want
  meas tran level_a find v(a) at=$&settled
  meas tran level_b find v(b) at=$&settled
  meas tran level_y find v(y) at=$&settled
  meas tran level_y_n find v(y_n) at=$&settled
  let y_want = supply*(1 - (level_a gt half)*(level_b gt half))
  let y_error = 1
  let y_n_error = 1
  let y_error = abs(level_y - y_want)/supply
  let y_n_error = abs(level_y_n - (supply - y_want))/supply
  if y_error > y_settle_error
    let y_settle_error = y_error
  end
  if y_n_error > y_n_settle_error
    let y_n_settle_error = y_n_error
  end
  let state = state + 1
end
echo "y_settle_error = $&y_settle_error"
echo "y_n_settle_error = $&y_n_settle_error"
.endc
.end
