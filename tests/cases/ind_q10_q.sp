ind_q10 Q and DC resistance
.option num_threads=1
* The model is copied next to the deck before the run.
.include ind_q10.spice

* 45 nH
vbig big 0 dc 1 ac 1
xbig big 0 ind_q10 l=45n

* 2 nH
vsmall small 0 dc 1 ac 1
xsmall small 0 ind_q10 l=2n

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* DC resistance
* The source current flows into its positive terminal, so the inductor current is -i.
op
let rbig = -v(big) / i(vbig)
let rsmall = -v(small) / i(vsmall)
wrdata ind_dc.txt rbig rsmall

* impedance over the band
ac lin 201 0.5e9 2.5e9
let zbig = -v(big) / i(vbig)
let zsmall = -v(small) / i(vsmall)
wrdata ind_z.txt zbig zsmall
.endc
.end
