* SUPPLY AND PINS
* The supply comes through 1 ohm and SPEED through 1 kohm; OUT drives 1 pF. A deck sets its own
* values of these parameters after the include. With ramp=0 the supply stands from the start, for
* the decks that begin at an operating point (bench/start.inc); a ramp starts both pins from 0 V.
.param supply={vdd} ramp=0 speedlevel={vdd} switchtime=1 speedafter={speedlevel}
vsup vsrc 0 pwl(0 {ramp > 0 ? 0 : supply} {max(ramp, 1n)} {supply})
rsup vsrc vdd 1
vspeed mode 0 pwl(0 {ramp > 0 ? 0 : speedlevel} {max(ramp, 1n)} {speedlevel} {switchtime} {speedlevel}
+ {switchtime + 5n} {speedafter})
rspeed mode speed 1k
xdut vdd 0 speed out rieka_duty
cout out 0 1p

* SOLVER
* KLU takes a third less CPU than the default sparse solver on the whole circuit, for the same
* timepoints and readings.
.option klu

* EDGE COUNT
* riseN goes to 1 V at the Nth rising edge of OUT, so that a control section can stop a run on a
* count of edges. The bridge draws no current, so OUT still sees only its 1 pF.
ehalf half 0 vdd 0 0.5
aout [out] [outbit] outbridge
.model outbridge adc_bridge(in_low={0.3 * supply} in_high={0.7 * supply})
aone one pullup
.model pullup d_pullup
arise1 one outbit nul nul bit1 nul1 flop
arise2 bit1 outbit nul nul bit2 nul2 flop
arise3 bit2 outbit nul nul bit3 nul3 flop
arise4 bit3 outbit nul nul bit4 nul4 flop
arise5 bit4 outbit nul nul bit5 nul5 flop
arise6 bit5 outbit nul nul bit6 nul6 flop
arise7 bit6 outbit nul nul bit7 nul7 flop
arise8 bit7 outbit nul nul bit8 nul8 flop
arise9 bit8 outbit nul nul bit9 nul9 flop
arise10 bit9 outbit nul nul bit10 nul10 flop
arise11 bit10 outbit nul nul bit11 nul11 flop
arise12 bit11 outbit nul nul bit12 nul12 flop
.model flop d_dff
aanalog [bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 bit11 bit12]
+ [rise1 rise2 rise3 rise4 rise5 rise6 rise7 rise8 rise9 rise10 rise11 rise12] levels
.model levels dac_bridge(out_low=0 out_high=1)

* A reading ends at the fourth rising edge of OUT, which closes two overlapping pairs, from the first
* and the second rising edge.
aend [bit4] [enough] levels
