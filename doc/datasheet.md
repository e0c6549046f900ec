# itaki-filter datasheet

itaki-filter is a fully differential second-order Butterworth low-pass filter for SKY130 SoCs, placed in front of an ADC. Its -3 dB frequency is about 5 MHz. Common-mode interference from nearby logic stays common mode up to 30 MHz, where the filter's CM-to-DM rejection is about 100 dB after a one-time production trim.

The filter is a gm-C loop of four folded-cascode OTAs. Each OTA's pfet_01v8_lvt input pair sits in its own n-well, with the bodies on a DC bias vb instead of on the common source. A capacitor Cc (637 fF, with a 2 k resistor in series) runs from each gate to the pair's common source. Where the body effect eta matches the capacitances at the common source, the common-mode current into the tail node cancels, and with it the CM-to-DM current that a mismatched pair would otherwise produce. vb comes from a 16-tap resistor string, one tap per trim code, so the production trim sets eta for all four OTAs at once. The filter capacitors are reduced by Cc, so the differential response does not depend on Cc.

## Block diagram

```
              vcm                      trim0..3, rst_n
               |                              |
 inp --Rs--+--[G1]--+--node1--+--[G3]--+--node2--+-- outp
 inn --Rs--+        |  C1     |        |  C2     |-- outn
                    +--[G2]---+        |         |
                    +--[G4]------------+---------+
   [bias] --I0--> each OTA, vbgen         [trim_decoder] --sel--> [vbgen] --vb--> every pair well
```

G1 drives node 1, G2 damps it, G3 integrates into node 2 and G4 closes the loop. With equal transconductances and C2 = 2 C1 the response is Butterworth with unity DC gain. The bias block is a constant-gm reference on res_high_po with its own start-up. It scales the OTAs' current slightly with the trim code, so the -3 dB frequency does not follow the body bias. The V_B generator is a replica of the input pair, the resistor string, a one-hot transmission-gate multiplexer, a follower and a 23.6 pF bypass. Its wells are held at vdd until the supply and the bias are up.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one analog supply |
| inp, inn | input | CM 0.55 V | characterised with 50 ohm per side |
| outp, outn | output | CM 0.55 V | 0.5 pF per side to vss is part of C2, so that is the load the response was characterised with |
| vcm | input | 0.55 V | CM reference for the CMFB and the replica, gates only |
| trim0 to trim3 | input | CMOS, vdd | trim code, trim0 is the LSB, static in use |
| rst_n | input | CMOS, vdd | low selects code 8 whatever trim0 to trim3 hold |

## Electrical characteristics

The table below is written by `make tables` from the last `signoff run` of each configuration, and its captions name the run. Min and max are taken over the three corners (tt_1v80_27, ss_1v62_m40 and ff_1v98_125, each with its own process, supply and temperature) and over the conditions listed beside each row. Typ is tt_1v80_27. In every row the OTA is the extracted drawn core, and the bias, V_B generator, decoder and filter capacitors are schematic. The rows whose names end in code0 or code15 hold the filter at the ends of the trim range, since the trim may keep any code. The model_agreement row compares the rejection model with the transistors.

<!-- make tables: begin -->
<!-- make tables: end -->

The trim search keeps codes 12, 4 and 7 at tt, ss and ff on the extracted core, with one pair 1 % wider than the other. Over 40 mismatch samples at ss_1v62_m40 the filter rejection after the trim was at least 94.8 dB (filter_rejection counts the samples at or above 50 dB). The test conditions are the specification's: ftone = 30 MHz, fhigh = 100 MHz, HD3 at 1 MHz with 100 mVpp differential output, noise from 1 kHz to 5 MHz.

## Typical curves

Each plot names the run that made it in its footnote.

![Differential response at the three corners](plots/response.png)

![OTA and filter rejection against frequency, trimmed and untrimmed, at tt](plots/rejection.png)

The OTA curves are one OTA with its pair 1 % wider on the inp side. The filter curves are one mismatch sample at tt, with the passband gain over the CM-to-DM gain at each frequency. The null of the trim is narrow, at ftone, and the filter's own roll-off raises its rejection above the passband.

![OTA rejection at 30 MHz against code, model and transistors, at tt](plots/model.png)

The model (`model/rejection.py`, described in doc/model.md) solves the pair's small-signal network with every parameter simulated at the same corner. At tt it agrees with the transistors within 0.8 dB at code 8 and finds the same null code.

![Input-referred noise density at the three corners](plots/noise.png)

## Trim procedure

The trim is done once, in production test, and the code is stored outside the macro (fuses or NVM). Every rejection figure in this datasheet is judged after a trim at the same corner. The tester applies the following.

1. Power the macro up as described below, with rst_n low.
2. Drive both inputs from 50 ohm sources at 0.55 V DC with the same tone, 100 mVpp at 30 MHz and in phase on inp and inn, with no differential signal. 100 mVpp is the amplitude at which the tail's headroom and the forward body bias were checked (`make cmtone`).
3. Take rst_n high and set the trim pins to code 0.
4. For each code from 0 to 15: set the pins, wait at least 5 us for vb to settle (row vb_settle), then read the differential output's amplitude at 30 MHz.
5. Keep the code with the least reading. On a tie, keep the code nearest 8, and between two codes equally far from 8 the higher one.
6. Store the code, and apply it to the pins at every power-up after rst_n goes high.

At the kept code the differential output is only 1 to 2 uVpp for the 100 mVpp tone, so the reading must be narrowband, for example a long coherent ADC record and an FFT. If the kept code is 0 or 15 and the readings still fall toward it, the null lies outside the range. The part is then kept at the end code. In the mismatch run 4 of 40 samples kept an end code, and every one of them met 50 dB.

The procedure is the product code in `itaki/trim.py`, which the benches use on the simulated macro.

## Power-up

1. Hold rst_n low and ramp vdd. Ramps of 1 us and 100 us were simulated. The bias current is within 5 % of its final value 0.14 us or less after the ramp ends (row startup).
2. While the supply is low the V_B generator holds the pair wells at vdd, so the pairs never forward-bias. It releases them once the supply qualifier and a copy of the replica both say the bias is up. The largest source-to-body forward bias over both ramps and every code is 0.24 V at 125 C (row forward_bias, limit 0.3 V).
3. With rst_n low the decoder selects code 8. Take rst_n high after the supply has settled (2 us after a 1 us ramp in the function bench) and apply the stored code.
4. vb then settles to within 5 mV of its tap in 1.3 to 2.1 us over the corners (row vb_settle) and stays within 20 mV of the tap (rows vb_tap_function and vb_tap_fbb).

## Area

Only the OTA is drawn. It measures 91.36 x 104.42 um (9,540 um2), including its CMFB, Cc and the resistors, and four of them make 0.038 mm2. The rest of the macro is schematic, so its area is not characterised. The MIM plates alone take 26,700 um2 (C1 4,370 um2, C2 10,600 um2, the vb bypass 11,700 um2), and the decoder routed by the stock flow fits a 42 x 42 um die. Together with the OTAs that is a lower bound of 0.067 mm2 before the bias, the V_B generator and the routing.

![Drawn OTA core](ota_layout.png)

## Not characterised

- The macro's own layout: only the OTA with its CMFB is drawn and extracted. The bias, the V_B generator, the filter capacitors and the decoder are simulated as schematic, and the wiring between blocks is not extracted.
- The routed decoder's netlist is timed by the flow but is not the one simulated in the filter. The filter benches simulate the synthesised netlist of the same RTL.
- Mismatch other than the 1 % pair-width imbalance, except in the 40-sample filter_trim run at ss_1v62_m40.
- Supply rejection, input impedance, loads other than 0.5 pF per side, and common-mode tones above 100 mVpp.
- The rejection with a code trimmed at one temperature or supply and kept at another. The null moves with the corner (codes 12, 4 and 7 at tt, ss and ff), and doc/null_budget.md gives its move with the supply at each corner.
- Noise in a transient. The noise rows come from ngspice's .noise, an estimate.
- The crossings beyond the three corners are recorded in doc/crossings.md, with the cases where the trim keeps an end code.
