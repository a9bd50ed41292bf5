* estimated wire loads of the unrouted blocks, to VSS

.subckt converter_wires VSS NC PB INA INB VBE

* The front end is drawn, and its wiring comes with its extracted netlist.

* CHOPPER AND AMPLIFIERS
xina    INA VSS cparasitic c=20f
xinb    INB VSS cparasitic c=20f
xvbe    VBE VSS cparasitic c=20f

* MIRRORS
xpb     PB VSS cparasitic c=100f
xnc     NC VSS cparasitic c=80f
.ends converter_wires

.subckt timing_wires VSS INT CMP PHASE PHASEB STEER STEERB CHOP CHOPB Q QB OUT READY CLOCK
xint    INT VSS cparasitic c=50f
xcmp    CMP VSS cparasitic c=10f
xphase  PHASE VSS cparasitic c=30f
xphaseb PHASEB VSS cparasitic c=30f
xsteer  STEER VSS cparasitic c=30f
xsteerb STEERB VSS cparasitic c=30f
xchop   CHOP VSS cparasitic c=30f
xchopb  CHOPB VSS cparasitic c=30f
xq      Q VSS cparasitic c=10f
xqb     QB VSS cparasitic c=10f
xout    OUT VSS cparasitic c=20f
xready  READY VSS cparasitic c=20f
xclock  CLOCK VSS cparasitic c=10f
.ends timing_wires
