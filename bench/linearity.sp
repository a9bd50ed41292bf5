rieka-duty linearity, fast mode at seven temperatures
.include circuit/rieka_duty.spice
* The npn13G2 and latch models fail to converge on long steps across start-up and comparator
* decisions; a truncation tolerance of 1 keeps the steps short there. A deck option, so that
* it holds after each reset of the control section.
.option trtol=1
.include bench/pins.inc
.include bench/start.inc

.control
* one thread per run: the kit's OSDI devices otherwise load on two threads for little gain
set num_threads=1
set wr_singlescale
set wr_vecnames
* OUT and the supply current for the pair; PB and CHOP for PB's settling after each swap
* (review cases R1 and S1); the EIGHT, ONE and COPY lines with one unit source and one cascode of each
* for the headroom of the front end's stack (review case R4). The units of a line are alike, so
* one of each stands for all. The devices carry the names of the extracted front end (X6 and X1
* on n1, X13 and X30 on n9, X49 and X42 on n10), which an edit of the layout can change.
set measured = ( v(out) i(vsup) v(vdd) v(xdut.pb) v(xdut.chop) )
set measured = ( $measured v(xdut.xconv.eight) v(xdut.xconv.one) v(xdut.xconv.copy) )
set measured = ( $measured v(xdut.xconv.xfront.n1) v(xdut.xconv.xfront.n9) v(xdut.xconv.xfront.n10) )
set measured = ( $measured @n.xdut.xconv.xfront.x6.nsg13_hv_pmos[vdss] @n.xdut.xconv.xfront.x1.nsg13_hv_pmos[vdss] )
set measured = ( $measured @n.xdut.xconv.xfront.x13.nsg13_hv_pmos[vdss] @n.xdut.xconv.xfront.x30.nsg13_hv_pmos[vdss] )
set measured = ( $measured @n.xdut.xconv.xfront.x49.nsg13_hv_pmos[vdss] @n.xdut.xconv.xfront.x42.nsg13_hv_pmos[vdss] )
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
set tstop = 1m
foreach celsius -40 -12.5 15 42.5 70 97.5 125
  option temp=$celsius
  .include bench/started.inc
  if started = 1
    resume
    rusage all
    wrdata linearity_{$celsius}.txt $measured
  end
end
.endc
.end
