elkloop loop gain
.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/reference.spice
.option num_threads=1

* supply, and the PTAT reference through an output stage for each copy
vdd vdd 0 dc {vdd}
vref vref 0 dc {vdd}
brefv ptatv 0 i = {iref_27c} * (temper + 273.15) / 300.15
xrefv irefv ptatv vdd vref ref_mirror
brefn ptatn 0 i = {iref_27c} * (temper + 273.15) / 300.15
xrefn irefn ptatn vdd vref ref_mirror
brefva ptatva 0 i = {iref_27c} * (temper + 273.15) / 300.15
xrefva irefva ptatva vdd vref ref_mirror
brefna ptatna 0 i = {iref_27c} * (temper + 273.15) / 300.15
xrefna irefna ptatna vdd vref ref_mirror

* V-V loop broken between sense and fbv, N2 loop closed
rsrcv inv 0 50
xvv inv outv sensev fbv sensev irefv vdd 0 lna_open
coutv outv loadv 100p
rloadv loadv 0 50
vprobev sensev fbv dc 0 ac 1
iprobev 0 sensev dc 0 ac 0

* N2 loop broken between sense and fbn, V-V loop closed
rsrcn inn 0 50
xn2 inn outn sensen sensen fbn irefn vdd 0 lna_open
coutn outn loadn 100p
rloadn loadn 0 50
vproben sensen fbn dc 0 ac 0
iproben 0 sensen dc 0 ac 0

* V-V loop broken, N2 loop open at fbn
* M3's gate then leaves sense, about 0.1 pF against the 20 ohm node.
rsrcva inva 0 50
xvva inva outva senseva fbva fbnva irefva vdd 0 lna_open
coutva outva loadva 100p
rloadva loadva 0 50
vopenva fbnva 0 dc 0
vprobeva senseva fbva dc 0 ac 0
iprobeva 0 senseva dc 0 ac 0

* N2 loop broken, V-V loop open at fbv with a replica network loading sense
rsrcna inna 0 50
xn2a inna outna sensena fbvna fbna irefna vdd 0 lna_open
xrepna sensena repna 0 lna_feedback
coutna outna loadna 100p
rloadna loadna 0 50
vopenna fbvna 0 dc 0
vprobena sensena fbna dc 0 ac 0
iprobena 0 sensena dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* voltage and current injection, each loop in turn
ac dec 50 10meg 10g
alter vprobev acmag = 0
alter iprobev acmag = 1
ac dec 50 10meg 10g
alter iprobev acmag = 0
alter vproben acmag = 1
ac dec 50 10meg 10g
alter vproben acmag = 0
alter iproben acmag = 1
ac dec 50 10meg 10g
alter iproben acmag = 0
alter vprobeva acmag = 1
ac dec 50 10meg 10g
alter vprobeva acmag = 0
alter iprobeva acmag = 1
ac dec 50 10meg 10g
alter iprobeva acmag = 0
alter vprobena acmag = 1
ac dec 50 10meg 10g
alter vprobena acmag = 0
alter iprobena acmag = 1
ac dec 50 10meg 10g

* probe data for Tian's method
let v1 = ac1.v(sensev)
let i1 = ac1.i(vprobev)
let v2 = ac2.v(sensev)
let i2 = ac2.i(vprobev)
wrdata loop_vv.txt v1 i1 v2 i2
let v1 = ac3.v(sensen)
let i1 = ac3.i(vproben)
let v2 = ac4.v(sensen)
let i2 = ac4.i(vproben)
wrdata loop_n2.txt v1 i1 v2 i2
let v1 = ac5.v(senseva)
let i1 = ac5.i(vprobeva)
let v2 = ac6.v(senseva)
let i2 = ac6.i(vprobeva)
wrdata loop_vv_alone.txt v1 i1 v2 i2
let v1 = ac7.v(sensena)
let i1 = ac7.i(vprobena)
let v2 = ac8.v(sensena)
let i2 = ac8.i(vprobena)
wrdata loop_n2_alone.txt v1 i1 v2 i2
.endc
.end
