rieka-duty transfer, fast mode at -40, 27 and 125 C
.include circuit/rieka_duty.spice
* The npn13G2 and latch models fail to converge on long steps across start-up and comparator
* decisions; a truncation tolerance of 1 keeps the steps short there. A deck option, so that
* it holds after each reset of the control section.
.option trtol=1
.include bench/pins.inc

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
save $measured v(enough)
stop when v(enough) > 0.5
foreach celsius -40 27 125
  option temp=$celsius
  tran 0.1u 1m
  rusage all
  wrdata transfer_{$celsius}.txt $measured
end
.endc
.end
