CVSL NAND2 second simulation of the sizing figures
.include corner.spice
.include cell.spice

* SUPPLIES
vpwr vpwr 0 {supply}
vhigh high 0 {supply}

* CONTEST SETTLED IN TIME
* The sizing bench takes this level from an operating point; here a transient starts
* with Y at the rail and lets the stack pull it down.
xcontest high 0 high 0 0 0 vpwr vpwr y_contest hold epsom_hd__cvslnand2_1
vhold hold 0 0
.ic v(y_contest)={supply}

* ONE EDGE
* A and B rise together from 00 to 11 at 1 ns with 50 ps ramps and their complements fall,
* each from a source of its own.
va a 0 pwl(0 0 1n 0 1.05n {supply})
vb b 0 pwl(0 0 1n 0 1.05n {supply})
va_n a_n 0 pwl(0 {supply} 1n {supply} 1.05n 0)
vb_n b_n 0 pwl(0 {supply} 1n {supply} 1.05n 0)
xedge a a_n b b_n 0 0 vpwr vpwr y y_n epsom_hd__cvslnand2_1
cy y 0 2f
cy_n y_n 0 2f

.control
set num_threads=1
tran 1p 4n
let half = supply/2
meas tran contest find v(y_contest) at=4n
meas tran fall trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
let fall_ps = fall*1e12
echo "contest_v = $&contest"
echo "fall_ps = $&fall_ps"
.endc
.end
