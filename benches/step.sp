elkloop gain step at 1.5 GHz
.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/reference.spice
.option num_threads=1

* supply, and the PTAT reference through its output stage, 200 uA at 27 C
vdd vdd 0 dc {vdd}
vref vref 0 dc {vdd}
bref ptat 0 i = 200u * (temper + 273.15) / 300.15
xref iref ptat vdd vref ref_mirror

* mode input from a CMOS gate of 1 kohm, switched by the control block
.param gain_low = 0
vmode mode_drive 0 dc {gain_low * vdd}
rmode mode_drive mode 1k

* LNA, 50 ohm ports, load coupled through 100 pF
xdut in out iref mode vdd 0 lna
cout out load 100p
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
* high gain: supply power with the reference, and S21
op
let power_high = -1000 * (i(vdd) * v(vdd) + i(vref) * v(vref) + i(vmode) * v(mode_drive))
set power_high = "$&power_high"
sp lin 1 1.5g 1.5g
let s21_high = db(s_2_1)
set s21_high = "$&s21_high"

* low gain
alterparam gain_low = 1
reset
op
let power_low = -1000 * (i(vdd) * v(vdd) + i(vref) * v(vref) + i(vmode) * v(mode_drive))
set power_low = "$&power_low"
sp lin 1 1.5g 1.5g
let s21_low = db(s_2_1)
set s21_low = "$&s21_low"

* figures; vectors do not outlive their plot, so each value went through a variable
let step = $s21_high - $s21_low
let ratio = $power_low / $power_high
echo "s21_high_db = $s21_high"
echo "s21_low_db = $s21_low"
echo "step_db = $&step"
echo "power_high_mw = $power_high"
echo "power_low_mw = $power_low"
echo "power_ratio = $&ratio"
.endc
.end
