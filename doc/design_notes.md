# Design notes

Each entry is a failure met while the schematic was brought up, with its cause and the fix. Figures come from `signoff sim` runs on the schematic with estimated wire loads, at the corner named.

## Enable switch below the mirror pulled the tail gate down

With the enable switches between the mirror sources and ground, the first start-up run at tt took 17.0 ns to reach 90% amplitude. In standby the mirror sources floated up to about VGS less the threshold, and when the switches closed, the Cgs of the seven units pulled the filtered gate from 0.59 V to 0.45 V. The gate then recovered with the filter time constant, so the tail current was low for about 10 ns. The switches now sit between the pair's common source and the mirror drains. The same tt run gives 9.0 ns, and the gate rises by 77 mV at the edge through Cgd instead of falling.

## Series copy of the tail switch in the reference branch

The plan put an always-on copy of one switch unit in series with the reference diode. With the switches above the mirror, the copy's source sits at the diode's VGS, so its own VGS is only vdd less 0.57 V. At ss_cold it could not pass 200 uA, and the operating point put the iref pin at 3.0 V with 150 uA in the diode. The copy was removed. The mirror ratio no longer depends on the switch drop, because the switches are outside the mirror.

## Tail switch drop at ss_cold

Switch units of 12 um dropped 84 mV at 200 uA at ss_cold, against the 50 mV budget, because the source sits near 0.44 V and the body effect raises the threshold. The units are now 24 um, and the enable inverter was sized up for the larger gate load.

## Buffer tail in triode at ss_cold

At ss_cold the buffer's common source sat at 0.17 V with its gates at 0.7 vdd, so the three mirror units were in triode and the supply current fell from 2.2 mA to 1.6 mA. The gate bias is now 0.75 vdd and the pair is 24 um wide, which puts the common node above 0.25 V. The worst swing rose from 273 mVpp to 397 mVpp at ss_cold.

## Varactor bias moved with the supply

The first vbias generator mirrored a tenth of the reference through a PMOS mirror into rppd. The mirror outputs see the supply directly, so vbias moved by about 130 mV per volt, and pushing at tt was 145 MHz/V against the 60 MHz/V limit. The bias is now taken from the reference diode's gate, through rppd and a diode-connected replica of the varactor PMOS, with no path from vdd. Pushing at tt fell to 27.6 MHz/V.

## Band centre after the bank was sized

With the bank unit at 53 fF per plate (41 fF step at tt) and the 190 fF centring capacitors, code 8 ran at 2.366 GHz at tt. The centring capacitors were reduced to 134 fF each, which put code 8 at 2.500 GHz before the varactor was split.

## Pair gm against its capacitance budget

The plan asks for 9.5 mS at 0.7 mA at ss_hot within 220 fF per side. The gm/ID tables give 118 um for that gm at l = 0.13 um, which loads each side with more than 220 fF. The pair is 80 um. The pair testbench at ss_hot gives 8.3 mS at 0.69 mA and 202 fF per side, which is 2.2 times the critical 3.7 mS, and start-up at ss_hot stays within 9.0 ns.

## Tuning slope at vcont 0.6 V

A single gate bias puts the varactor's C-V step next to vcont 0.6 V, where the trim sets 2.5 GHz. The slope between vcont 0.5 and 0.7 V was 567 to 815 MHz/V over the corners, against about 350 MHz/V in the specification. Each side was then split into two halves with their gates on two biases. The spacing was tried three times, each with a vcont sweep at code 8 and tt:

| Attempt | vblow | vbhigh | Slope at tt |
|---|---|---|---|
| 1 | 0.12 V | 0.40 V | 575 MHz/V |
| 2 | 0.05 V | 0.41 V | 485 MHz/V |
| 3 | 0.02 V | 0.48 V | 338 MHz/V |

The third spacing, one replica PMOS VGS, gave 259 to 355 MHz/V at the four corners in a whole signoff run. The frequency span from vcont 0.2 to 1.0 V at tt was +5.5% and -5.3% about the value at 0.6 V.

## Varactor curve at the bottom of the range

With vbhigh at 0.52 V at ss_cold, the high half's gate sits above its well when vcont is near 0.2 V, so that half moves towards accumulation and its capacitance rises again as vcont falls. A sweep at ss_cold and code 8 gave 2.7239, 2.7253 and 2.7225 GHz at vcont 0.10, 0.15 and 0.20 V, so the slope at 0.2 V was only 55 MHz/V and it reversed below 0.15 V. The rppd that sets vbhigh was raised from 40 to 110 kohm, which puts vbhigh at 0.42 V at tt and 0.46 V at ss_cold. The same sweep then gave 2.7422, 2.7426 and 2.7389 GHz, a slope of 74 MHz/V at 0.2 V, and a reversal of 0.4 MHz between 0.10 and 0.15 V, outside the specified range. The closer spacing raised the slope at vcont 0.6 V to 320 to 409 MHz/V. A try with 10% larger varactors in the same run reached 453 MHz/V at ss_cold, above the project's 450 MHz/V row, so the varactors kept their size. The reversal below 0.15 V stays on the pending list.

## Band centre after the varactor changes

Each varactor change moved code 8 at tt (2.553 GHz after the split, 2.444 GHz with the larger varactors). The centring capacitors were resized each time, and with 156 fF each code 8 runs at 2.486 GHz at tt, midway between codes 7 and 8.
