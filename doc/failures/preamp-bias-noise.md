# Comparator noise over its limit

The first circuit read vn_uv = 512 uV at ff, 105 C and 459 uV at tt, 105 C against the specification's 400 uV. The az term dominated (451 uV at ff), while the azh and compare terms stayed near 150 to 190 uV. That bench referred the gate noise sampled when az opens to the column through the AC column divider (0.67 at ff).

## Tail-bias hold

The first diagnosis was the bias line: fourteen tail units copy vbp's noise onto both gates, and a test run with vbp decoupled cut the gate noise. The comparator now holds its tail bias. A settle switch (a transmission gate of L 0.5 um) joins the tail gates to vbp while the bias settles, and a 250 fF cap_mim_m3_1 to vdd holds them for the rest of the row. pd pulls the held node to vdd, so the tail is off in power-down.

With the hold alone the az term moved only from 451 to 445 uV at ff. A breakdown of the az phase at tt, 105 C showed that the bias line was no longer its main part in this revision: the ramp source's 1 kOhm gave 34% of the noise power, the mirror's sink and diode 21% and 17%, the pair 19%, the az switches 7% and the fourteen tail units 2%.

## Redistribution step

The specification asks for .noise plus the redistribution step, so the step is now measured by transient in the noise bench. The bench runs a row's sequence (settle, az and azh closed, az opened with the latch clocked, azh opened twelve cycles later) twice, the second time with a known charge (2 fF stepped by 0.5 V) placed on gcol 5 ns after az opens. It then sweeps the column slowly and finds the column level at which out meets ref. The ratio of the trip shift to the gate step is the factor that refers the gate sample to the column.

The factor is 0.007 to 0.042, not the 1.4 to 1.5 of the AC divider. While az is open and azh closed, Chold tracks out for twelve cycles, so it stores the output step that the trapped charge produces, and the comparison cancels it. A third run places the same charge after azh opens, where nothing stores it, and reads a factor of 1.00 to 1.10, which shows that the method sees a full shift when one is there. The gate noise sampled at az opening therefore contributes only through the residue of that storage. The bench prints the AC-divider figure (az_ac_uv) beside the measured one (az_uv).

The pair's gate and Miller capacitance against Ccol was left as it is. With the measured factor the az term is 2 to 13 uV, so a smaller gate would buy little noise margin, and a 24/1.2 um pair did not shorten the delay either (see comparator-delay-slow-hot.md).

## Result

| Term at 105 C | First circuit, ff | Hold, AC divider, ff | Now, tt | Now, ss | Now, ff |
|---|---|---|---|---|---|
| az (uV) | 451 | 445 | 7 | 2 | 13 |
| az by the AC divider (uV) | 451 | 445 | 417 | 393 | 449 |
| azh (uV) | 151 | 147 | 123 | 104 | 159 |
| compare (uV) | 191 | 186 | 161 | 136 | 207 |
| vn_uv (uV) | 512 | 504 | 203 | 172 | 261 |

The first column is from the last sign-off run of the first circuit, the second from `signoff sim signoff/dryreset.toml noise --corner ff` with the hold added, and the last three from the sign-off run of this revision (`signoff run signoff/dryreset.toml`), all on the schematic. Between the second column and the last three, Cout fell from 50 to 38 fF for the delay (see comparator-delay-slow-hot.md), which raises the compare term. Every figure is an estimate from .noise, because ngspice has no periodic noise analysis. The noise row and its 300 uV stretch are met at every corner on the schematic. The extracted core is not drawn yet.
