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
* Chopping leaves this offset's second-order residual in the pair, always negative, so it is
* held near 1 mV sigma; the output mirror stays small to keep its pole well above the crossover.
xptat   VDD VSS INA INB PGA CHOP CHOPB IBA CMA amplifier
+ w_in=64u l_in=4u w_tail=4u w_top=2u l_top=16u w_sink=17u l_sink=12u
xccptat CMA PGA cap_cmim w=39u l=39u

* I_BE CONVERTER
* Chopper held in its non-inverting state, so the whole offset reaches I_BE: large devices for
* about 0.5 mV sigma, twice the Miller capacitor for the larger input gm, and a shorter nulling
* resistor to keep its zero near the crossover.
xvbe    VDD VSS RBE VBE PBA VDD VSS IBB CMB amplifier
+ w_in=50u l_in=12.5u w_tail=4u w_top=3.2u l_top=51u w_sink=22u l_sink=44u w_load=56u l_zero=230u
xccvbe  CMB PBA cap_cmim w=122u l=122u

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
