Design failures
===============

Each entry gives the failure as it was met, its cause and the fix. Figures are from the schematic at typical unless an entry names a corner.

1. Winding loss taken from the AC frequency
-------------------------------------------

The winding loss is a shunt of Q*w*L. Written with ngspice's hertz, it first shorted the hybrid in the operating point, where hertz is zero. With that floored, ngspice then solved the operating point again at every AC frequency, which made a null sweep of the whole canceller take over ten minutes. The shunt is now set at one frequency (fq). The trim search uses the carrier, and the null bench sweeps once coarse, then again finely around the null with the loss set there.

2. Cap bank range low at both ends
----------------------------------

The first bank, with 14.4 fF units and a 1.27 pF fixed part, read 1.40 pF at code 0 and 4.95 pF at code 255. The off-state coupling of a unit was 0.04 of its value, well under the 0.15 that the budget allows, because the switch drain junction and the plate bus divide it to ground. The unit was cut to 13.0 fF and the fixed part raised to 1.59 pF, which gives 1.72 and 4.90 pF.

3. RX amplifier current 21 % high
---------------------------------

The first amplifier ran 1.21 mA and put its drain at 0.69 V at typical. The sink was drawn with 5 um fingers against a 2 um reference, so the narrow-width shift of the reference set the ratio. The sink now uses 2 um fingers like its reference, and the bleed ratio is 56 rather than 60 because the bleed sits at a lower Vsd than its reference. The current is 1.01 mA at typical and the drain 0.69 V at slow_hot.

4. RX input match at the limit
------------------------------

With a 6 pF coupling capacitor and a 64 um common-gate device the return loss was 10.0 dB. Both the series reactance of the capacitor and the source-node capacitance added to the input. The capacitor is now 9.8 pF and the device 48 um, which gives 13.5 dB at typical and 12.2 dB at fast_cold.

5. Trim search lost a carrier
-----------------------------

An AC analysis with 'lin 2' between the two carriers returns one point in ngspice 45. The trim search now asks for three points (866, 915 and 964 MHz) and reads the first two.

6. Servo amplifier gain short of the replica accuracy
-----------------------------------------------------

A four-device replica held at 40 mV left 2 to 2.7 mV of servo offset, 5 to 7 % of full scale, because a 1 um lv NMOS load limits the first stage to a gain near 20. The replica is now eight series devices at about 80 mV, with a 16 um input pair and a resized second stage. The offset is 0.2 to 0.45 mV.

7. Servo phase margin 46 degrees at fast_cold
---------------------------------------------

A plain 0.2 pF Miller capacitor left 46 degrees at fast_cold, because the string's RC load puts a second pole near 20 MHz. The Miller capacitor is now 0.38 pF with a 15 kohm zero resistor, which gives 75 to 79 degrees over the corners.

8. DAC switch tree would not reach an operating point
-----------------------------------------------------

Trees of NMOS only, PMOS only or a mix of the two did not converge from a cold start, and an NMOS tree cannot pass 0.55 V at slow_cold. The tree uses transmission gates throughout.

9. Preamplifier stage 2 gain 13 to 20
-------------------------------------

A second stage with an rppd load and a bleed gave a gain of only 13 to 20. It now has a cascoded NMOS load with rppd common-mode feedback and a smaller input pair, which also lightens the Miller load on the storage capacitors. The gain is about 35.

10. Preamplifier stage 1 bleed in triode at slow_hot
----------------------------------------------------

At slow_hot the stage-1 bleed left saturation, the gain fell to 8 and the noise rose to 94 uV. The stage now has a 75 kohm load with its output near 0.3 V. The noise estimate is 67 uV at slow_hot.

11. Input switch noise
----------------------

At slow_hot the preamplifier input switches alone gave 43 to 54 uV of noise. They were widened, which took the total from 82 to 67 uV.

12. Hold disturbed by the auto-zero switch
------------------------------------------

A series switch on the held input returned its charge unevenly and moved the hold by -211 uV, an offset of -176 uV. In auto-zero the live-side gate is now moved onto the hold, so both gates sit on the hold and the hold never connects to the live detector. The residual systematic offset is -66 uV at typical and -116 uV at slow_hot, which widens the dead band but is not part of the sigma row.

13. Offset bisection stalled at latch regeneration
--------------------------------------------------

In 1 of 16 mismatch samples the time step collapsed while the latch regenerated, and a failed trial could corrupt the bisection. The offset deck integrates with Gear, sets a 1 Tohm shunt, puts 50 fF on the bias lines and checks that each trial ran to its end. The stall moved between seeds as these settings changed, so it may return in other seeds.

14. Operating points cost seconds each
--------------------------------------

The whole canceller needs gmin stepping for every operating point, because neither the DAC servo nor the preamplifier converges by plain Newton steps, even from the previous solution. A trim point then costs 3 to 9 s. The trim search was cut to grids of 16, 4 and 1 codes in each direction, about 40 points a carrier.

15. Whole transient ten times over its CPU budget
-------------------------------------------------

The first DAC decoded its 256-tap string with a full tree of 510 transmission gates. A 100 ns slice of the whole transient then took 150 s at typical, and the four-step run did not finish in 30 minutes. A timed run of the tree alone showed that its 1020 MOS made up nine tenths of each Newton iteration. The string is now 16 coarse segments with a 16-tap fine string hung across the selected one. Two 16-way trees choose the segment ends and a third the tap, which leaves 180 MOS in the decoder. The fine string is 256 times the segment, so the step at a segment edge is at most 1.25 LSB (0.71 % at slow_cold).

16. Comparator stuck at 1.2 V and above
---------------------------------------

In the whole transient the search stopped after its first compare at tt and fast_cold, while it took its four steps at slow_hot and slow_cold. The latch read a rise at every strobe. The detector followed the amplifier drain, which sits 0.4 V under the supply, so its output reached 0.65 V at tt and 0.79 V at fast_cold, above the preamplifier's input range. The follower gate is now AC coupled from the drain through 5 pF and biased at 0.56 VDD, which puts the detector output at 0.27 to 0.48 V over the corners.

17. Search stopped at its first compare at 1.2 V and above
----------------------------------------------------------

With the detector output back in range (entry 16), the whole transient at tt and fast_cold still read a rise at every strobe. A trace of the latch at tt showed why. The logic dropped AZ on the same clock edge that raised STROBE, so the preamplifier outputs were still equal (0.709 V each) when the StrongARM fired, and the latch resolved within 3 ns on its own imbalance. The preamplifier outputs split the right way (0.40 and 1.12 V) only after the decision. At 1.08 V the slower latch gave the preamplifier a few nanoseconds first, which is why the slow corners took four steps. AZ now covers cycles 1 to 3 of a slot, and cycle 4 is left for the preamplifier to amplify, so a decision still takes 6 cycles. The logic bench checks that every strobe follows three cycles of AZ and one without. The offset bench uses the same phase timing. The whole transient now takes its four steps at all four corners (search bench, schematic).

18. Whole transient over its CPU budget
---------------------------------------

With entry 17 fixed, the whole transient at 25 ps took 905 s of CPU at tt, against a budget of 600 s a corner. Device evaluation is 85 % of the time (ngspice's own accounting of a 100 ns slice), and the DAC makes up 252 of the 452 compact-model instances, so solver and tolerance settings gained 7 % at most. The step was raised to 50 ps, which gave 491 s at tt but 617 s at slow_cold. The bench now releases reset before the first clock edge, raises START two cycles earlier, stops about 20 ns after the fourth strobe and runs at 50 ps. Only the detector fall is read, and the 25 ps run is kept as a check (make search-step). A 60 ps step was also tried and took more CPU than 50 ps, because truncation error already holds the step near 48 ps and the larger maximum only added rejected steps. These times were taken on an earlier machine. On the machine of the README's run times the present deck takes 1067 s alone at tt, so the transient is still over its budget (signoff/pending, ci-time).

19. Operating point of the whole transient failed at slow_cold
--------------------------------------------------------------

At slow_cold the search bench took 828 s of CPU against about 650 s at the other corners. Its log showed dynamic gmin, true gmin and source stepping all failing, then a transient operating point, ten times over as the logic's event loop settled. The run began from that transient solution rather than a checked operating point. A 1 Tohm shunt on every node (as the offset bench already uses) lets dynamic gmin stepping converge at slow_cold, and the run now takes 511 s there on the earlier machine. The shunt also sets the voltage of the hold, which floats while reset is held, and the first sample does not wholly clear it, so the fall at tt went from 60.3 to 52.9 mV (design review, section 4 and finding R4).

20. Trim search twice over its CPU budget
-----------------------------------------

The tune bench took 181 s of CPU at tt against 90 s. Every trim point called ac, which solved the canceller's operating point from cold through about 335 Newton iterations of gmin stepping, and every search step started a new ngspice that parsed the deck again. The trim search now keeps one ngspice session in pipe mode for both carriers, altering the winding loss between them. After the first operating point, the code-independent nodes of the DAC servo, the preamplifier and the latch are held at their own voltages through 1 milliohm, as the tuning bench holds the servo. None of them carries signal that reaches R, and the bench trim_holds shows the rejection at five codes and both carriers moving by 0.00006 dB at slow_hot with the holds. Tune then took 39 to 74 s over the corners on an earlier machine, with the same codes and figures, and takes 112 s at tt on the machine of the README's run times, still over its budget there.

21. Rejection falls with TX level at slow_hot (open on the extracted core)
--------------------------------------------------------------------------

The linearity bench took the codes of the AC trim search and measured the rejection in a 5 ps transient at -20 and at -6 dBm, with 24 ns to settle before an 8-cycle window. At slow_hot the rejection at 915 MHz fell from 69.6 to 64.4 dB, and at 866 MHz by 0.57 dB, so the row read -5.28 dB against a limit of -3 dB (first attempt, schematic, signoff run). That window opened before the switch-node ties had settled.

The bench now runs the carrier for five time constants of the slowest off tie (960 ns with bit 7 off) at a 100 ps step, and starts each 5 ps window from the settled DC of the bank's switch nodes and the common-gate bias. It was checked once against one run of 1 us at 5 ps (slow_hot, 915 MHz, -6 dBm, codes 101 and 162, schematic, 2160 s of CPU): 77.44 dB against 77.11 dB from the settled window and 76.80 dB from the old unsettled one. A 250 ps settling step with a looser truncation tolerance moved bit 7's node by 1.4 mV against 4.8 mV, so it was not taken.

With the repairs of entry 23 in place the row reads -0.71 dB at slow_hot (second attempt, met): 56.18 to 55.48 dB at 866 MHz and 74.84 to 77.11 dB at 915 MHz (schematic). The old window on the present circuit gives 74.86 and 76.80 dB at 915 MHz, so most of the change came from the circuit, not the window. The only change between the two circuits on the balance side is the DAC, whose string source had -6 mV of margin at slow_hot, so the servo most likely let the tuning gates' DC follow the carrier. That cause is inferred and was not isolated by a run. The bench now takes about 900 s of CPU at slow_hot against a budget of 90 s (signoff/pending, ci-time).

On the extracted core the same bench read -9.98 dB at slow_hot (third run, a signoff run of the main configuration with the bank of entry 27, before the fingers of entry 31; the records do not name its commit): 866 MHz falls from 72.12 to 62.14 dB at codes 123 and 142, and 915 MHz from 65.27 to 63.59 dB. The largest settled shift of an off switch node is 1.0 mV at 866 MHz and 1.6 mV at 915 MHz there, against 2.9 and 4.8 mV on the schematic, so the fall is not carried by the slow nodes' DC. The drawn bank adds about 0.37 fF of N-to-R coupling on each switch finger (entry 27), which makes each off switch a larger part of its bit's admittance, and an off switch that conducts on one half-wave of the carrier then moves the balance with the level. That is the likely cause, and no run has isolated it yet. A reverse bias on the off switch nodes, by returning each tie to the complement of its bit rather than to R, is the fix to try next.

Settled diagnostic runs then looked for the element (linearity bench, slow_hot, one block changed in each, outside CI). The bench now also prints the balance change, how far below TX the residual VR/(Vemf/2) moves between the two levels at fixed codes, which does not depend on how deep the small-signal null happens to be. For the runs below, which came before that print, it was computed afterwards from their windows with the same fit. The runs are listed below, with the row's figure and the balance change at 866 and 915 MHz.

- Ties returned to VDD, so that every off switch node sits 1.08 V above R (old bank): -12.32 dB, 866 MHz falling from 71.36 to 59.04 dB, balance change 60.2 and 69.5 dB. The off switches are not the cause.
- Schematic bank, drawn tuning resistor and amplifier (old bank): -1.84 dB, balance change 64.4 and 73.8 dB.
- Schematic tuning resistor, drawn bank and amplifier (old bank): -4.09 dB, balance change 66.7 and 79.8 dB.
- All drawn, with the bank of entry 31 (the run of make cpu-times, and the same figure in the CI runs on commits c58df48 and b5c3339): -10.05 dB, 866 MHz falling from 70.19 to 60.14 dB, balance change 61.7 and 70.2 dB.
- The triode pair replaced by an ideal conductance set by VG, drawn bank and amplifier: +0.06 dB, balance change 93.4 and 91.8 dB.

The triode pair of the tuning resistor is therefore the element whose admittance moves with the carrier, and the drawn pair moves it more than the schematic one. In a deck of the tuning resistor alone at slow_hot (T driven at 866 MHz, R held at 0 V) the pair's conductance changes by 48 uS at 1.9 mS and by 72 uS at 2.3 mS between 22.4 and 224 mV peak. The short channel is the main part of it. A pair of 20 by 0.5 um changes by 3.4 uS at 2.2 mS in the same deck, and four 20 by 0.13 um devices in series by 5 to 12 uS.

A fourth attempt lengthened the pair to 0.5 um (two devices of ten 1.9 um fingers, with the DAC's replica fingers and string-bottom device changed to match, and the DAC's segment trees widened from 2 to 8 um, because the longer pair puts the tuning window near mid-rail at slow_cold, where 2 um gates stepped 1.53 % at a segment edge). At 18 um the string top rose to 0.852 V at slow_hot and left the string source 46 mV of margin, so the devices were 19 um wide (0.825 V and 73 mV). The top of 0.93 V that the architecture's conductance budget allows would leave that source in triode. Every tuning, servo, null and cancel row held at the four corners, and the linearity row read -3.14 dB at slow_hot: 866 MHz fell from 73.58 to 70.43 dB, with a balance change of 80.8 and 77.6 dB. The rest is the DC of the tuning gates. Each device of the longer pair has about 80 fF of gate (measured on an 18 um device at typical), which the DAC's tap resistance of up to about 0.7 Mohm charges over hundreds of ns, so the carrier moves VG by a few mV that the window does not settle. Copies of the bench's window decks with VG and both gates started from their settled levels, run outside the bench, read +8.63 and -0.47 dB. The same gate slows the DAC (bench dac_step, four corners). At the strobe a one-code step keeps 13 to 28 % of its size, against 0.3 to 4.4 % on the present pair, and the fine search's probe pair keeps 25 % at slow_cold against 1.4 %. The longer pair was therefore not taken. It needs a buffered DAC output first, and the tuning gates then belong in the bench's list of slow nodes. The row stays open in signoff/pending with its four records.

22. First sample after reset keeps the hold's start
---------------------------------------------------

The hold floats while reset is held, so its voltage at START depends only on leakage (566.7 mV at tt with the 1 Tohm shunt of entry 19, 622.4 mV without). The detector output is 509.8 mV in both cases. The first sample shares the hold's charge with the detector's output capacitor, and the follower pulls both down with its 5 uA sink only. At the end of the sample the hold still reads 520.0 and 534.2 mV (two runs of the search deck to 1.3 us, tt, schematic). The error makes the first compare of the coarse cap phase read a larger fall, and that compare falls at every corner because the trimmed cap codes lie between 101 and 190, so the design is left as it is (design review, finding R4). Later samples in which the detector falls were not measured.

23. Preamplifier and DAC sources short of saturation
----------------------------------------------------

The operating-point table of the first circuit showed the preamplifier's stage-1 tail and loads in triode (down to -146 mV of margin at slow_hot) and its stage-2 loads and the DAC's string source at or below zero. Part of it was the bench. It solved one operating point with the hold never sampled, so both preamplifier gates sat on a floating 0.65 V and the stage-1 tail collapsed. The operating bench now runs one slot of the logic as a transient and reads every device in auto-zero and in amplify, with the hold on the detector as a decision leaves it. Three faults of the circuit remained. The stage-1 bleeds, 6 um wide against a 2 um bias unit, carried 30 % more than their ratio in weak inversion at slow_cold (an 11 um device next to a 4 um one carries 4.07 times its current at the same gate voltage), which left the load rppd 2.2 uA and the stage-1 output at 0.18 V. The bleeds are now three fingers of the bias unit's width. The stage-2 cascode could not fit under the common mode that the NMOS loads set, so it was removed. The PMOS pair's output resistance and the rppd set the gain as before, and the comparator noise rose from 53 to 61 uV rms at tt (row limit 100). The DAC's PMOS sources run at a quarter of their old current density (W/L 8), which lifts the string source from -6 to +63 mV of margin at slow_hot. Every preamplifier and DAC device now keeps 50 mV or more at all four corners in both phases (doc/operating_points.rst).

24. Trim search spent a second on each code
-------------------------------------------

After entry 20 the tune bench still took 112 s at tt, with 126 AC points at about 0.9 s each, nearly all of it the operating point's gmin stepping. Node damping and fewer gmin steps were tried and saved nothing over codes far apart. The search now reads V(R) as a complex phasor. V(R) is close to a plane over the two codes, so three points predict the null, and the prediction is remade from three points around it at steps of 16, 4 and 1 before a walk to the least neighbour. Tune takes 35 AC points and 43 s at tt, with the same codes and rejection as before at tt, slow_hot and slow_cold (schematic).

25. A coarser step does not shorten the whole transient
-------------------------------------------------------

The whole transient at tt was run at a 100 ps maximum step beside the 50 ps bench and the 25 ps check. The fall was 53.0 mV against 52.9 and 51.6 mV, and the CPU time 1031 s, the same as at 50 ps, because truncation error holds the step near 48 ps whatever the maximum (a 200 ns slice took 4145 time points and 3.2 Newton iterations each). The step is therefore no lever for the transient's budget.

26. RX replica source and the stretch gain
------------------------------------------

The gate-bias replica's PMOS source shared its mirror gate with the bleed, whose overdrive left it 0.11 V under the gate bias at 1.08 V (-62 mV of margin at slow_hot). It now has its own low-overdrive reference (XMB2 into the diode XMP2, which is 32 um wide over 0.5 um), the common-gate device is 64 um wide to lower its Vgs, and the replica's rppd is shorter, so the sink's drain stays near 0.25 V at slow_hot. The enable switch is 16 um wide, so it stays a switch at slow_cold. Every RX device keeps 61 mV or more at all four corners.

The stretch row asks for 7 dB of gain. The load was raised to 1.5 kohm with the bleed at 62 fingers, so the drain stays at 0.640 V at slow_hot with 202 mV of margin on the common-gate device, and BP and BN got 2 pF of decoupling each, because the bleed's and the sink's Cgd moved their own gates. The coupling capacitor is now two MIMs of 7.5 pF, because the kit allows one MIM at most 75 um square, so the old 9.8 pF in one piece could not have been drawn. On the schematic the gain is 7.23 to 7.58 dB over the corners, with tx_loss 3.06 to 3.08 dB. On the extracted amplifier about 0.45 dB is lost to about 35 fF on the source and 37 fF on the drain, and the drawn bank puts 1.6 pF more on R (entry 27), so on the extracted core the gain is 5.85 to 6.32 dB over the corners and the stretch row is not reached (README, results). The row's limit of 4 dB holds with 1.85 dB to spare.

27. Cap bank ratio and R loading after extraction
-------------------------------------------------

The drawn bank first passed capbank_min with 1.786 pF against 1.8 pF at tt. The kit's nmos PCell puts about 0.37 fF of N-to-R coupling on each switch finger through its own source and drain strips, and the unit wiring adds about 0.09 fF, so the large bits lose ratio (bit 7 steps 0.912 times bit 0's step per unit, against 0.963 on the schematic), and the worst step is -1.28 LSB at 191 to 192, which is not monotonic. Three wirings were measured. Shields that keep c_min under 1.8 pF also put about 2 pF more on R at full code, and each pF of switch-node capacitance to VSS lowers c_min by only about 0.04 pF. The one drawn (one shielded slot a bit) had 2.29 pF on R at code 255 against 0.69 pF on the schematic, and has 2.24 pF with the switches of entry 31. The trim search steps over it, because it compares the rejection of neighbouring codes. Its effect on the calibration is for the model to show. A lighter bank needs a smaller fixed part or less switch coupling, which is left for a later revision.

28. Tuning shunt off the drawing grid
-------------------------------------

The fixed rppd of the tuning resistor was 4.063 um long, and the PCell draws its body to that length, so one end was 3 nm off the 5 nm grid and DRC reported eight off-grid groups. The length is now 4.065 um, 0.28 ohm more on 560 ohm, which moves the largest conductance step from 0.61201 to 0.61217 % at tt.

29. Extracted fingers double the transient
------------------------------------------

Magic extracts every finger of the drawn blocks as its own device, so the bank's eight switches became 255 devices and the amplifier's twelve became 205, and in the first signoff run with the drawn blocks every whole transient had used about 29 minutes of CPU when the bench's 30-minute limit stopped it, beside seven other runs. On the schematic the run takes 1067 s at tt alone. The limit is now 60 minutes. Joining each set of parallel fingers into one device of ng fingers, with widths and junction areas summed, brought the device count back, but moved capbank_min from 1.786 to 1.732 pF and rx_match from 12.52 to 13.00 dB at tt, because the PSP model does not treat ng fingers exactly as separate ones. That netlist was not taken, and the benches simulate Magic's own (signoff/pending, ci-time).

30. Two offset samples stopped at the strobe
--------------------------------------------

After the preamplifier changes of entry 23, samples 10 and 12 of the offset bench stopped with 'timestep too small' at the strobe, on the detector's bias node, which an ideal current source fed. The bias sources of the bench now have the 10 Mohm output resistance of the furl_bias mirror, as the tuning bench already gives its source, and all 16 samples run. The residual offset is 62.2 uV sigma at tt against 34.4 uV before the changes (row limit 150 uV, schematic). Which of the changes raised it was not run apart.

31. Drawn blocks extracted finger by finger
-------------------------------------------

After entry 29 the drawn blocks were redrawn with fewer and wider fingers, and the schematics now give each device as drawn. The bank's switches keep 3.6 um of width a unit, in 14.4 um fingers for bits 2 to 7 and one finger of 7.2 and 3.6 um for bits 1 and 0, so the bank extracts as 65 switch devices in place of 255. Wider fingers first made the worst code step worse (-1.32 LSB at 127 to 128), because bits 2 to 5 gained junction on N per unit. The outer strips of bits 3 to 6 now face R and those of bit 7 face N, and each 14.4 um strip was meant to be fed from both ends, because one end alone adds about a quarter to the finger's on-resistance, which a capacitance-only extraction does not show. In this drawing the second end went through two single Via2 cuts and about 11 um of 0.3 um Metal3 (about 21 ohm against 1.8 ohm for the bit-7 switch), so the strips were in effect fed from one end. The bank of entry 33 feeds both ends through via arrays. The worst step is now -1.22 LSB at 191 to 192, and c_min is 1.785 pF (capbank bench, tt, extracted).

The RX amplifier extracts as 157 devices in place of 205. The bleed is 31 fingers of 8 um from a reference leg at twice the reference current, and the common-gate device, the replica source and its diode use 8 um fingers. The sink stays 100 fingers of 2 um, because its ratio to the 2 um reference finger is 100 and the reference current is fixed. Two ways round that were simulated and not drawn. Stacked references gave 7 to 19 % more sink current over the corners, and a second mirror stage put the sink 16 % high at tt and lowered the drain by 0.24 V. While the amplifier was redrawn, DRC found four Metal2 width errors where the reference wires changed direction, and LVS found BP joined to BN on Metal3, where BP's run to its decoupling MIM crossed BN's riser. BP now runs on Metal4.

A 100 ns slice of the whole transient (bench slice, tt) took about 42 s of CPU before and 27.5 s after the bank's change, in runs made back to back, and the amplifier's change saved about 4 % more.

32. First compare lost to a low hold start at slow_cold
-------------------------------------------------------


The CI run with the drawn blocks of entry 31 failed search_fall and search_steps at slow_cold. The search took one step and gave no fourth strobe. With the redrawn amplifier the operating point of the whole transient at slow_cold failed gmin and source stepping again (entry 19) and fell back to a transient one, which left the floating hold at 0.20 V, well under the detector's 0.37 V. A copy of the search deck that wrote the detector, hold and control waveforms showed the rest. The 0.6 um sample switch, at 1.08 V and -40 C, still left the hold 10 mV under the detector as SAMPLE fell, and 18 mV under its recovered output (0.3527 against 0.3716 V). The first compare (cap 16 against cap 0) then read the 15 mV fall as a rise. The same deck with the amplifier of the earlier drawing converged and took four steps (85.6 mV), and so did the one with the schematic tuning resistor (87.4 mV), because their hold started high. Design review finding R4 had held that a hold starting low is charged within the sample, and at slow_cold that was wrong.

A sample switch of 2.4 um with a 1.2 um dummy was tried. From a hold forced to about 0.2 V at the start (copies of the search deck to 1.8 us at slow_cold, outside CI) it left 5 mV against 20 mV for the 0.6 um switch, and the first compare read the fall. The 5 mV that remains is the detector's own recovery from the charge that the hold takes. The search then took four steps at every corner. But the wider switch lowered the preamplifier's stage-1 gain at the ff, 1.32 V, -40 C crossing with wcs passives from 13.2 to 9.3, and comparator_noise there rose from 66.4 to 115.4 uV rms against 100 (comparator bench). The cause of that was not found in this stop, so the switch was not taken. The two search rows stay open at slow_cold in signoff/pending, and the fix waits for a sample path that settles from either side without loading the preamplifier. The operating point of entry 37 and the tracking hold of entry 39 closed it, and entry 38 found the noise's cause.

33. Cap bank wiring hidden by the extraction
--------------------------------------------

The project's wiring check (scripts/wire_resistance.py, run by make test) extracts the resistance of the drawn nets from the built GDS with KLayout's square counting and the kit's typical Magic values. On the bank of entry 31 it read bit 7's switch node at 22.5 ohm, bit 6 at 26.5 ohm and bit 5 at 36.1 ohm, and R at 5.24 ohm at code 255 and 3.87 ohm at code 128, against 1.8 ohm for the bit-7 switch. At 915 MHz that is about 3.3 mS of shunt conductance near the trimmed codes, more than the tuning resistor can take back. The causes were 0.2 um column and band lines, single via cuts at the column feet and bit drops, the R bus pinned at its far end and the fixed part fed through 98 um of 3 um Metal5. The capacitance-only extraction showed none of it.

Each full column of bits 5 to 7 now has its own four-finger section of its bit's switch under it, fed by a Metal4 line in its channel and from both ends through via arrays. T runs on TopMetal1 straps to a spine pinned at the top centre, and R on a Metal3 to TopMetal1 bus pinned at the bottom centre, mirrored with T and never under it. The fixed part is two 16 by 32 um MIMs on full-width straps, and the dummy ring is on VSS. Each bit's budget is its switch's on-resistance, 831 ohm um over the switch width (sg13_lv_nmos at ss, 1.08 V, 105 C). The check now reads bit 7 at 0.41 ohm against 1.80, bit 6 at 1.00 against 3.61, bit 5 at 2.00 against 7.21, T at 0.086 ohm and R at 0.120 and 0.153 ohm at codes 255 and 128 against 0.25. The wiring's shunt at 915 MHz is 0.04 mS for bit 7 and 0.09 mS for R at code 255.

The first redraw left the centre buses' VSS shields unconnected, so the extraction joined them into one floating net that coupled the centre switch nodes (73 fF on n3), and the worst code step fell to -1.63 LSB. Tying the shields, VSS lines between the tie rows and between tab ends, and wider bit-7 column lines brought it to -1.18 LSB at 127 to 128. The wider wiring added 14.0 fF of N-to-R and 2.8 fF of T-to-R capacitance, over the 10 fF that c_min could spare, so the fixed part was shrunk by 41 fF. The bank now gives c_min 1.756 pF and c_max 5.021 pF (capbank bench, tt, extracted), and null_low 717 to 784 MHz and null_high 1161 to 1251 MHz over the four corners (null bench, extracted).

The tune bench was run once with the check's series resistances added to a copy of the extracted bank (outside CI). The null reached 61.3 and 60.5 dB at 866 and 915 MHz at slow_hot with DAC codes 130 and 148, 70.8 and 70.6 dB at fast_cold with codes 91 and 105, and 70.7 and 63.7 dB at the crossing of ss transistors with bcs passives at 105 C with codes 89 and 105. The wiring moves the DAC 10 to 16 codes lower than the bank without it, and every null stays above 40 dB with the DAC away from its ends.

Fill-blocking layers over the bank were tried and not kept. With the kit's Activ and GatPoly nofill layers Magic extracted no rppd and LVS failed, and with the metal nofill layers alone LVS passed but most coupling capacitance vanished (R to n7 fell from 60 to 1.2 fF, and c_min read 1.706 pF). The bank therefore carries no fill-blocking layer, and its fill rule is given in the datasheet.

34. RX amplifier's 1 mA path and VSS return
-------------------------------------------

The wiring check read the amplifier's S path at 13.5 ohm against a budget of 1 ohm (1 % of its 100 ohm input) and its VSS return at 13.6 ohm to a pin at the end of the sink row. Most of S came from the coupling plate's 2 by 2 via stack, because the kit's via_stack PCell draws one TopVia1 whatever its rows and columns, and from a 0.5 um Metal1 bar. The S plate now comes down through full via arrays on every layer to one Metal1 plate that joins every source row of the common-gate device. The sink and its reference fingers share one diffusion of 108 fingers with dummies, and return through a 3 um Metal1 and Metal2 bus over the substrate tap, pinned at the centre. S now reads 0.71 ohm and VSS 0.16 ohm, against 0.63 ohm for a 1 % mirror error at the sink's largest gm (15.96 mS at fast_cold). The two dummies that separate BN and BR from VSS keep their gates on VSS, so LVS counts them, and the schematic lists them as XMDN and XMDR. The wider wiring adds 9.6 fF to S, which lowers rx_match by 0.06 dB and the gain by 0.03 dB (match and gain benches, tt, extracted).

35. Tuning gates coupled to the far end
---------------------------------------

Each gate bar of the tuning pair ran under the other device's risers, so each gate had about 0.49 fF to the far end of the winding in the extraction, about 2 % of its capacitance. The bars now run under their own device's risers, 1 um from the buses, with a dummy finger tied to T at each end of the row. The far-end coupling is 0.035 fF for G1 and 0.048 fF for G2, and tuning_step is unchanged to four digits at the four corners (signoff/furl_tuning.toml).

36. Linearity figure set by the time step and the null's depth
--------------------------------------------------------------

The linearity bench took both rejections from 5 ps windows, whose trapezoidal step alone floors an ideal null near 77 dB, and the -20 dBm nulls that it read lay within 7 dB of that floor. The figure then depended on how deep the null happened to be as much as on the circuit. The bench now takes the small-signal residual r from AC at the trimmed codes, and the level-dependent change d from the -6 dBm window less AC at the frequency that the window's fixed step reproduces, tan(pi*f*h)/(pi*h). The step's error is linear, so it cancels in that difference. Each phasor is normalised by its own source phasor (the AC source is 1 at 0 degrees, the sine source reads -j*Vemf in the window's cosine fit), and the tuning gates (VG, G1 and G2) are carried from the settling run into the window with the bank's switch nodes and the common-gate bias. The bench prints the null depth N from r and the balance change B from d beside the figure.

One run with the -20 dBm windows as well (bench linearity_windows, slow_hot, extracted core before the redraws of entries 33 to 35, outside CI) showed that AC at the warped frequency stands in for the -20 dBm window. The two differ by 86.1 dB below TX at 866 MHz and 84.1 dB at 915 MHz, against B of 62.1 and 71.9 dB, and B from the two windows was 61.6 and 70.1 dB. The row read -11.66 dB there. On the extracted core with the tuning resistor and amplifier of entries 34 and 35 and the bank of entry 31 (bench linearity, slow_hot) it reads -13.68 dB: at 866 MHz N is 73.68 dB and B 61.83 dB, and at 915 MHz N is 64.49 dB and B 70.02 dB. The same run at 2.5 ps (bench linearity_fine) gave B of 61.81 and 69.99 dB, within 0.03 dB of the 5 ps figures. The bench took 540 s of CPU at slow_hot, 45 s of it in the trim search and 488 s in the two settled windows. With the bank of entry 33 (CI run of the README) the row reads -1.27 dB and is met: at 866 MHz N is 58.59 dB and B 61.26 dB, and at 915 MHz N is 60.79 dB and B 69.39 dB, at codes 125 and 145, and 95 and 157. B is the same within 0.6 dB, so the row is met because the new bank's trimmed codes give a shallower null, not because the pair moves less. A trim that lands deeper than about B + 7.7 dB would miss it again, which is why the design target stays B of N + 8 dB or more (entry 41).

At tt, which the row does not name, the same bench reads N of 75.9 and 68.7 dB and B of 54.5 and 56.7 dB, so the rejection at -6 dBm at the small-signal codes is 53.8 dB at 866 MHz and 56.3 dB at 915 MHz (bench linearity, tt). The two settled -6 dBm windows there took 155.5 and 257.2 s of CPU, which prices a settled rejection window (architecture, verification section).


37. Operating point of the whole transient failed at slow_cold again
--------------------------------------------------------------------

The whole transient at slow_cold fell back to a transient operating point after gmin and source stepping had failed (entry 32). Copies of the search deck that solved the operating point alone found the node. With the logic's outputs held by fixed sources the operating point converged, and it also converged with the logic in place and only the bridge that reads DOUT fed from a fixed source. The latch's set-reset output has no defined DC state, and each crossing of the bridge's 0.6 V threshold during the Newton iterations counted as an event, so the iterations never settled. Raising AZ in reset could not help, because d_cosim holds every logic output at zero until the first time step. The latch output now returns to zero while the strobe is low, and the logic takes the decision on the edge that ends the strobe. The operating point converges by dynamic gmin stepping at all four corners, and the search takes four steps at every corner (search bench, four corners, extracted core with the drawn blocks of entry 31): falls of 63.7, 68.2, 79.4 and 50.8 mV at tt, slow_hot, slow_cold and fast_cold. With the drawn blocks of entries 33 to 35 the falls are 62.4, 68.0, 78.4 and 49.4 mV, four steps at each corner (CI run of the README). Without the 1 Tohm hold shunt the slow_cold operating point still fails, so the shunt stays.

38. Comparator noise raised by the hold's anchor
------------------------------------------------

This is the cause left open in entry 32. The comparator bench tied the hold to the detector output through a noiseless 1 Gohm resistor. At ff, 1.32 V and -40 C with wcs passives, the gate leakage of the stage-1 input device (17 pA) and of the dummy switch (9 pA, gate at VDD) flowed through it, so the hold sat 25.2 mV above the detector (19.1 mV with the 0.6 um switch). The stage-1 gain then fell from 16.0 to 9.3 and the noise rose to 115.4 uV rms. A hold that is refreshed every slot never drifts that far. The hold now follows a copy of the detector output through 1 kH, which anchors its DC and leaves it open at the noise frequencies, and both switch widths give 50.9 uV there (comparator bench, fast_wcs crossing). The comparator and hold benches also take their bias through furl_bias from IREF with its 10 Mohm, as the canceller does.

39. One-cycle sample memory near its limit at slow_hot
------------------------------------------------------

The logic now holds SAMPLE high in reset and idle, and through every slot that only samples, so the hold tracks the detector and only the sample after a strobe lasts one cycle. The hold bench measures what that sample misses, with a 915 MHz carrier at the RX drain through the mixer load, the logic's slot timing from kit-cell drivers and a step of about one probe pair (2 to 4 mV at the detector). With the 0.6 um switch it missed 18.9 % of a rising step and 19.8 % of a falling one at slow_hot, and 20.2 % of a 10 mV step. The switch set most of it. The switch is now 2.4 um with a 1.2 um dummy, and the memory is 7.1 and 10.1 % at slow_hot and 10.1 % or less at every corner and crossing (hold bench, doc/crossings.rst). The first sample after START no longer reads a floating hold, so the tt fall of the search dropped from 72.7 to 63.7 mV (entry 22).

40. Offset samples stalled at the strobe
----------------------------------------

With the return-to-zero latch of entry 37 and the bias from furl_bias, 3 of the 16 offset samples stopped with 'timestep too small' at the strobe, at IREF. Trapezoidal integration left 2 stalled, and 1 pF on IREF did not help. The bench now runs Gear at a relative tolerance of 1e-4, and all 16 samples finish at 41.0 uV sigma (offset bench, tt, 297 s of CPU). One sample read -90.8 uV with the set-reset latch at the default tolerance, -49.1 uV at 1e-4 and -3.3 uV with the return-to-zero latch at 1e-4, and the parts of that difference were not run apart.

41. Fifth attempt at the linearity row
--------------------------------------

The fifth attempt aimed at a balance change B of N + 8 dB or more at both carriers at slow_hot, about 80 dB at 866 MHz, without slowing the DAC's code steps. The pair was lengthened to 0.5 um, two devices of ten 1.9 um fingers as in the fourth attempt, with the DAC's replica devices and its string-bottom device changed to match. The fourth attempt had failed on the DAC's speed, so the DAC's output resistance was lowered rather than buffered. The coarse string's segments went from 11.2 to 2.8 kohm and the fine string's from 179 to 22.4 kohm, the segment trees to 32 um in four fingers, and the string source to 20 uA. The runs below are design runs outside CI, with the tuning resistor of entry 35 redrawn for the longer pair and the bank of entry 31.

- dac_step at the four corners: a one-code step keeps 0.01 to 0.26 % of its size at the strobe and the fine probe pair 0 to 0.07 %, against 0.25 to 4.4 % and 0.6 to 1.5 % on the present DAC.
- tuning: largest step 0.47 to 0.74 %, range 189 to 586 ohm, DAC supply 35 to 47 uA at the four corners.
- servo: phase margin 60 to 72 degrees at the four corners.
- linearity at slow_hot: B of 73.8 dB at 866 MHz and 75.1 dB at 915 MHz, 12 dB and 5 dB better than the present pair, but the trim search landed at a null of 83.5 dB at 915 MHz, so the row read -7.89 dB.
- The same with 108 fF from G1 to T, meant to cancel the pair's third-order body effect: B of 68.3 and 68.6 dB, row -3.89 dB.

B stayed short of 80 dB, and with the present bank the row is met at -1.27 dB (entry 36), while the attempt's circuit read it missed at the codes its trim found. The attempt was therefore not taken, and the pair, the DAC and the tuning layout stay as in entries 35 and 36. The runs show two things for the next revision. The DAC's output resistance, not a buffer, is what the longer pair needed, and the row's figure follows the depth of the null that the trim search lands on as much as the pair's own change, so a pair that is only 12 dB better is not enough to make the row safe.

The same attempt was finished afterwards without the G1 capacitor and with four 8 um fingers in each 32 um tree, because one 32 um finger gave 27.4 kohm at slow_cold against 0.80 kohm for four. On the bank of entry 31 the linearity bench read B of 76.2 and 78.1 dB and the row -0.20 dB at slow_hot. dac_step kept 0.1 % or less at the strobe, and the tuning, servo, null, cancel and supply rows held. The runs are design runs outside CI, on branch h4. The attempt is not merged, because it came too late to run CI on it with the bank of entry 33. A G1-to-T capacitor of 205 fF read B of 86 to 88 dB in window decks with the gate DC held, but only 68 dB in the bench. The bench's 24 ns window does not let the gate network's charge relax, so that capacitor needs a longer gate settle before it can be judged.

42. Flow reports held one corner
--------------------------------

With CORNERS set to slow and fast, the stock flow's final metrics hold only the worse slack of the two corners, and the power of the last corner, because both corners write the same key. A hook in the final report (flow/final_corners.tcl) now writes each corner's worst setup and hold slack into the flow's own metrics in the same session, and the flow script fails unless the lower of the two equals the flow's own worst. The report's 'Corner:' lines also head every path report, so the power is read from the report_power section alone. The platform's Liberty files are older than the kit's (0.1.3 against 0.1.4), so the flow names the kit's slow, fast and typical files.

43. Routing over the flow's budget
----------------------------------

With the platform's own routing tracks and layer adjustment the flow took 560 s of CPU (global routing 112 s, detailed routing 420 s) against its 480 s. Tracks on the cells' grid (0.48 um across, 0.42 um up, Metal1 to Metal5) and an adjustment of 0.3 brought it to 220 to 237 s, with the same slacks within 0.13 ns.

44. Plant folder read wrongly by Icarus
---------------------------------------

The plant module first matched the keys of plant.txt with a case on a string, which Icarus compiled wrongly ('%cmp/u operand width mismatch'), so a valid file read as repeating a key. Icarus's $readmemh also accepts x and z digits, skips blank lines and only warns on a short file, and string.atoi() returns 0 for a negative number. The keys are now compared one by one, every line of detector.hex is read again with $fgets and must match the word loaded, and signed values are read with $sscanf and must print back the same with no unknown bits. The replay also named its image by a relative path and did not make its own run folder, so the first calibration bench stopped at iverilog. Both folders are now absolute and made by the replay.

45. Drawn bank's bits do not add up
-----------------------------------

The model first built the bank at every code from its code-0 two-port and each bit's step. On the extracted bank the steps summed to 0.17 % more -Y21 than the direct run at code 181 and about 23 fF (1.9 LSB) more at code 255, while the schematic bank added up. The switch-node straps couple 1 to 5 fF to each other (n3 to n4 5.2 fF, n6 to n7 3.7 fF), so an off bit's node moves with its neighbour's. The characterisation now also runs each pair of bits and carries their interaction, and it checks codes 181 and 255 against the sum to 0.1 %. This adds 28 AC points, about 2 s at tt.

46. Characterisation readings moved by the solver
-------------------------------------------------

At the default relative tolerance and a 15 ps step the detector output crept 0.3 mV/us with no physical cause, because the follower's gate floats behind 200 kohm, and the hold pedestal read -11.7 against -24 uV at tt. A relative tolerance of 1e-5 removed both, so the deck benches with the default tolerance (hold and detector curve) read floating nodes low. A step left to truncation-error control (near 150 ps) read the detector curve 2 to 5 % off a 100 ps run, and a step held at 200 ps reads it within 0.6 % of 50 ps. The model's offset run at slow_cold fell back to a transient operating point with AZ low, because the preamplifier's storage nodes then have no DC path, so AZ is held high for the operating point and released at 5 ns. The first offset search also disagreed with later slots by up to 30 uV, because its first held value had had no auto-zero and each probe left a tail on the detector's gate. An auto-zero before the first slot and an equal and opposite pulse after each probe bring the gaps to 6 uV or less. The kit's compiled models print .noise totals that are not the sum of their parts, so only leaf sources are summed and the sum is held to the analysis total.

47. Detector's slow tail left out of the model
----------------------------------------------

Driven through the amplifier, the drain's DC shift with the carrier reaches the detector gate through its 5 pF input and relaxes over about 1 us. At 10 mV of drain amplitude it is about 4 % of the detector's rise and still moving 600 ns after a code change. The model's detector curve is static and does not carry it. The calibration rows are judged on the model, and the rejection rows on the extracted core at the model's codes, so this error can move the codes that the model gives but not the rejection read at them.

48. Rejection window read before the slow nodes settled
-------------------------------------------------------

To keep inside its CPU share, the rejection bench first read its window from the carrier-free operating point at the model's codes. One run with the full settle beside it (design bench rejection_settled, signoff sim, extracted core, four corners) moved the figures at 866 and 915 MHz by 0.015 and 0.092 dB at tt, 0.005 and 0.048 dB at slow_hot, 0.008 and 0.198 dB at slow_cold, and 0.578 and 0.297 dB at fast_cold. At fast_cold that is over the 0.2 dB that would let the bench settle for less than five tie time constants. A 200 ns settle did no better (0.503 dB at fast_cold and 866 MHz, 0.396 dB at slow_cold and 915 MHz). Over the settle the tuning gates and the DAC output first fall by a few tenths of a millivolt and then rise by up to 0.85 mV, so a short settle stops them partway. The bench now settles for five time constants of the slowest off bit's tie at every corner, as the linearity bench does, and design bench rejection_unsettled keeps the comparison. To win back CPU, a working copy of the bench started its window with 12 ns for the fast nodes instead of 24 ns, from the same settled levels (signoff sim, four corners). That moved the figures by 0.11 to 0.96 dB (0.96 dB at slow_cold and 915 MHz), so the window keeps 24 ns. A settle at a 150 or 200 ps step instead of 100 ps moved the figures by 0.22 dB or less (fast_cold, 866 MHz) but took as much CPU (working copies of the bench, signoff sim, four corners), because the solver's own step control, not the step limit, sets the step there, so the settle keeps 100 ps. These were three attempts at the bench's CPU share of 120 s a corner, and none reached it, so the whole of CI stays over its 160 core-minutes (README, section 7). With the full settle the bench reads 2.5 ps within 0.281 dB (866 MHz) and 0.179 dB (915 MHz) of 5 ps at tt (design bench rejection_fine).

49. Model-moving fault that stopped the characterisation
--------------------------------------------------------

The first circuit fault for the model wired the detector's follower gates to its bias node. The detector then rectified almost nothing, and the characterisation stopped on the hold's memory step (0.004 mV, under the 1 mV that it needs) before the model could calibrate. The fault was caught by a failed run rather than by worse codes, so it did not test the model. A second slip, the hold's dummy switch drawn at full width, moved the model's codes but left the rejection rows at 41.3 dB or more at every corner (signoff sim, extracted core). The fault now drives the dummy from SAMPLE instead of SAMPLE_B, which gives a hold pedestal of -0.95 to -1.58 mV over the corners. That was beyond the ±1 mV that the offset characterisation probed, so its probe range is now about ±4 mV with two more steps. The resolution stays 2.5 uV, and the clean tt offset reads 7.8 uV against 8.0 uV before. With the fault, all 8 samples at tt calibrate to 35.5 to 38.3 dB in the model, because the DAC search never moves from code 128. Aimed at cal_rejection, the fault was not counted as caught in a CI run, because the characterisation of one faulty sample (slow_hot, sample 1) could place the comparator's threshold only within 54 uV and gave no figure. It is aimed at rejection_915 instead, whose runs are at nominal values, where the faulty characterisation ran at all four corners. In the CI run of commit 2df5c7e the fault read 36.9 dB at tt on rejection_915 and was caught.
