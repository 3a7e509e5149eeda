# Offset with mismatch over its limit at ff

The `offset` row (|mean| + 3 sigma of 30 fixed-seed mismatch samples, at most 3 mV) was met at tt and ss but missed at ff, 1.98 V, 105 C. The sign-off run of commit f30f450 read 4.54 mV at ff on the extracted core (sigma 1.45 mV), against 1.93 and 1.73 mV at tt and ss.

## Where the sigma came from

Every run below is the present offset bench at ff with 30 samples (`signoff sim signoff/dryreset.toml offset --corner ff --samples 30`), on trial copies of the project. The kit draws a device's threshold mismatch as `sw_mm_vth0 * AGAUSS / sqrt(l * w * mult)`, and `mult` enters nothing else. A copy that gives a device `mult=1e8` therefore switches off that device's mismatch while every other device keeps its own draw, so such runs compare sample for sample. The kit's coefficients are 10.89 mV um for pfet_01v8_lvt, 5.86 for pfet_01v8 and 3.36 for nfet_01v8.

On the schematic of commit 04f406e, without wire loads (sigma 0.93 mV, row 3.05 mV):

| Copy | Sigma | Share of the variance |
|---|---|---|
| As built | 0.93 mV | |
| Ideal latch: a behavioural clocked comparator in the StrongARM's place | 0.046 mV | preamp, switches, Chold and capacitors: 0.2% |
| Latch input pair without mismatch | 0.70 mV | input pair: 44% |
| Cross-coupled nfets (1/0.15 um) without mismatch | 0.67 mV | nfets: 48% |
| Cross-coupled pfets (lvt 1/0.35 um) without mismatch | 0.92 mV | pfets: 1% |

The zeroing loop and Chold store everything in front of the latch, so the latch is the whole of the row. Its own mismatch is referred to the column through the preamp's gain and the column divider, which are lowest at ff.

On the extracted core the same latch read 1.45 mV. The extracted netlist run as a schematic, with groups of its wiring capacitors taken out (same draws), read 0.89 mV with none of them, 1.08 mV without the capacitors on the latch's own nets, and 1.23 mV without those on gcol, gramp, out, ref, mirror and the tail. The wiring on lose and decide (12 fF each) makes the latch's inner devices count for more, and the wiring on gcol lowers the divider.

After the nfets had grown (the design below, before its last step), the same split on its extracted core (sigma 0.84 mV) read: input pair 19%, cross-coupled nfets 22%, cross-coupled lvt pfets 39%, the rest 21%. On the extracted core the pfets, whose coefficient is the largest, had become the largest part.

## Attempts

Each on the extracted core at ff, 30 samples, with the delay at ss, 1.62 V, 105 C, the noise at ff and the power at tt from the same revision (`signoff sim` of `offset --samples 30`, `offset --samples 0`, `delay --corner ss --at temp=105`, `noise --corner ff`, `active --corner tt`). A layout change renumbers the extracted devices and so redraws the samples, so a sigma moves by about 13% between drawings for that reason alone.

The first three were recorded on the earlier offset bench, with four input units, Chold of three and Cout of two units:

1. **Latch routed symmetrically** (centred rows, mirrored met3 joins, empty tracks beside lose and decide). The systematic part fell from 1.05 to 0.002 mV, but the bounds still read -5.79 and +5.48 mV.
2. **Gate wiring moved off the drains.** gcol to out fell from 3.82 to 1.92 fF, and the bounds read -5.29 and +4.43 mV.
3. **Larger latch pair, screened on the schematic** with the core bench: 2/0.35 um gave a sigma of 0.98 mV, 4/0.35 um 0.83 mV with its systematic trip at -0.70 mV, 2/0.7 um 0.74 mV. Not applied then.

Then, on the present bench:

4. **Latch pair by length, 2/0.7 um.** 4.24 mV (sigma 1.32), `delay_slow_hot` 38.7 ns; at ss the trip left the sweep of +-37 mV, because the slower pair did not resolve within the half period at -40 C on the extracted core. Rejected.
5. **Cross-coupled nfets 2/0.3 um and the pair 2/0.7 um.** 3.17 mV (sigma 0.97), 41.2 ns, 100.5 uW, and the ss trip again out of the sweep. Rejected.
6. **Ccol and Cramp of eight units.** 3.67 mV (sigma 1.15), 36.8 ns, noise 258 uV, 97.2 uW. The divider rose from 0.60 to 0.74 at ff. The delay did not fall, because the lag behind the ramp is the preamp's Rout times the capacitance on out, which the divider does not change.
7. **Eight units and the nfets 2/0.3 um.** 2.94 mV (sigma 0.94), but 38.3 ns and 100.05 uW. Adding the pair at 4/0.35 um read 3.15 mV, -0.40 mV with mismatch off and 104 uW.
8. **Cout retrimmed against Chold.** With twelve tail units (93.1 uW, 40.3 ns), Chold and Cout were cut: Chold 2 and Cout 1 units read 36.3 ns and +0.35 mV with mismatch off at ff; Chold 1 and Cout 0 read 34.3 ns and +0.70 mV; Chold 2 and Cout 0 read 30.3 ns and -0.30 to +0.11 mV. One 12.7 fF unit on out costs about 6 ns at ss, 1.62 V, 105 C, so out carries no Cout now, and the drains and wiring on out balance Chold.
9. **Tail of ten units, the azh dummy 0.5 um.** The delay margin bought back the power: 86.0 uW and 34.2 ns. The dummy of 0.5 um (0.42 before) centres the trip with mismatch off; 0.42 read -0.25 mV at ff and 0.55 read +0.20 mV at ss. The row read 2.71 mV (sigma 0.84), and 2.78 mV in the sign-off run after the hold row's unused out strap was taken out of the drawing.
10. **Cross-coupled pfets.** At lvt 1/0.7 um the row read 3.91 mV (sigma 1.18); as pfet_01v8 1/0.35 um, 6.58 mV (sigma 1.93) with 45.4 ns. The longer or slower device lets the regeneration start later, which weighs the others' mismatch more. At lvt 2/0.35 um (twice the width) the row read 2.22 mV (sigma 0.65), 34.1 ns, 312.6 uV and 87.4 uW. That is the design now.

## State

The row is met at every corner on the extracted core and no longer stands on the pending list. The sign-off figures are in the README, from the run that it names. The noise stretch goal (300 uV) is still missed at ff: eight input units cut the noise at ff from 315 to 258 uV, but taking Cout off out let the azh and compare terms rise again, to 313 uV.
