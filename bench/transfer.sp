rieka-duty transfer, fast mode at -40, 27 and 125 C
.include circuit/rieka_duty.spice
* The npn13G2 and latch models fail to converge on long steps across start-up and comparator
* decisions; a truncation tolerance of 1 keeps the steps short there. A deck option, so that
* it holds after each reset of the control section.
.option trtol=1

* SUPPLY AND PINS
vsup vsrc 0 pwl(0 0 20u {vdd})
rsup vsrc vdd 1
vspeed fast 0 pwl(0 0 20u {vdd})
rspeed fast speed 1k
xdut vdd 0 speed out rieka_duty
cout out 0 1p

.control
set wr_singlescale
set wr_vecnames
* OUT and the supply current for the pair; PB and CHOP for PB's settling after each swap
* (review case R1); the EIGHT, ONE and COPY lines with one unit source and one cascode of each
* for the headroom of the front end's stack (review case R4). The units of a line are alike in
* the schematic, so one of each stands for all.
set measured = ( v(out) i(vsup) v(vdd) v(xdut.pb) v(xdut.chop) )
set measured = ( $measured v(xdut.xconv.eight) v(xdut.xconv.one) v(xdut.xconv.copy) )
set measured = ( $measured v(xdut.xconv.xfront.n1) v(xdut.xconv.xfront.n9) v(xdut.xconv.xfront.n10) )
set measured = ( $measured @n.xdut.xconv.xfront.xmu1.nsg13_hv_pmos[vdss] @n.xdut.xconv.xfront.xmc1.nsg13_hv_pmos[vdss] )
set measured = ( $measured @n.xdut.xconv.xfront.xmu9.nsg13_hv_pmos[vdss] @n.xdut.xconv.xfront.xmc9.nsg13_hv_pmos[vdss] )
set measured = ( $measured @n.xdut.xconv.xfront.xmu10.nsg13_hv_pmos[vdss] @n.xdut.xconv.xfront.xmc10.nsg13_hv_pmos[vdss] )
* V_DS and V_DSsat of the folding sinks and NMOS cascodes of both amplifiers (review case S2)
set measured = ( $measured @n.xdut.xconv.xptat.xmm1.nsg13_hv_nmos[vds] @n.xdut.xconv.xptat.xmm1.nsg13_hv_nmos[vdss] )
set measured = ( $measured @n.xdut.xconv.xptat.xmm2.nsg13_hv_nmos[vds] @n.xdut.xconv.xptat.xmm2.nsg13_hv_nmos[vdss] )
set measured = ( $measured @n.xdut.xconv.xptat.xmnc1.nsg13_hv_nmos[vds] @n.xdut.xconv.xptat.xmnc1.nsg13_hv_nmos[vdss] )
set measured = ( $measured @n.xdut.xconv.xptat.xmnc2.nsg13_hv_nmos[vds] @n.xdut.xconv.xptat.xmnc2.nsg13_hv_nmos[vdss] )
set measured = ( $measured @n.xdut.xconv.xvbe.xmm1.nsg13_hv_nmos[vds] @n.xdut.xconv.xvbe.xmm1.nsg13_hv_nmos[vdss] )
set measured = ( $measured @n.xdut.xconv.xvbe.xmm2.nsg13_hv_nmos[vds] @n.xdut.xconv.xvbe.xmm2.nsg13_hv_nmos[vdss] )
set measured = ( $measured @n.xdut.xconv.xvbe.xmnc1.nsg13_hv_nmos[vds] @n.xdut.xconv.xvbe.xmnc1.nsg13_hv_nmos[vdss] )
set measured = ( $measured @n.xdut.xconv.xvbe.xmnc2.nsg13_hv_nmos[vds] @n.xdut.xconv.xvbe.xmnc2.nsg13_hv_nmos[vdss] )
save $measured
option temp=-40
tran 0.1u 360u
wrdata transfer_m40.txt $measured
option temp=27
tran 0.1u 360u
wrdata transfer_27.txt $measured
option temp=125
tran 0.1u 360u
wrdata transfer_125.txt $measured
.endc
.end
