* rieka-duty top level
.include wires.spice

* The converters are their own subcircuit so that the stability bench can open the PG and PB
* lines between each amplifier output (PGA, PBA) and its gate load, and reach the Miller nodes
* (CMA, CMB); the macro ties PGA to PG and PBA to PB.
.subckt converters VDD VSS PGA PG PBA PB STEER STEERB CHOP CHOPB PHASE PHASEB INT IBC CMA CMB

* BIAS AND PTAT CORE
xbias   VDD VSS PC NC IBA IBB IBC IBD PG bias
xfront  VDD VSS PG PC EIGHT ONE COPY SA TA SB TB RBE frontend
xchop   VDD VSS STEER STEERB CHOP CHOPB EIGHT ONE SA TA SB TB INA INB VBE chopper
xptat   VDD VSS INA INB PGA CHOP CHOPB IBA CMA amplifier
xccptat CMA PGA cap_cmim w=18u l=18u

* I_BE CONVERTER
* chopper held in its non-inverting state
xvbe    VDD VSS RBE VBE PBA VDD VSS IBB CMB amplifier
xccvbe  CMB PBA cap_cmim w=86u l=86u

* MIRRORS
xmirror VDD VSS PB RBE COPY PC NC PHASE PHASEB IBD INT mirrors

xwires  VSS NC PB INA INB VBE converter_wires
.ends converters

.subckt rieka_duty VDD VSS SPEED OUT
xconv   VDD VSS PG PG PB PB STEER STEERB CHOP CHOPB PHASE PHASEB INT IBC CMA CMB converters
xint    VDD VSS INT SPEED integrator

* COMPARATOR AND TIMING
* The toggle runs from CLOCK, ahead of the OUT buffer, so that it keeps chopping while OUT is
* held low after power-up.
xcmp    VDD VSS INT CMP IBC comparator
xready  VDD VSS PG PB READY ready
xtoggle VDD VSS CLOCK Q QB toggle
xphases VDD VSS CMP READY Q QB PHASE PHASEB STEER STEERB CHOP CHOPB OUT CLOCK phases

xwires  VSS INT CMP PHASE PHASEB STEER STEERB CHOP CHOPB Q QB OUT READY CLOCK timing_wires
.ends rieka_duty
