# Design failures

Each entry is a failure met while designing TUTIS, with its cause and the fix. Every figure is a schematic figure from the testbench named in the entry, run with `signoff sim` at the corner named, or from the logic testbench in Icarus.

## Excitation switch never closed
In a transient of tutis_excitation on 24 pF the first netlist left exc near 0.1 V in both states. The PMOS gate buffer took the delayed inverted phase, so the gate sat at vdda while the NMOS was also off. The buffer now takes the phase itself.

## Excitation settled slowly at ss_cold
In the same transient, with 10 um of lvt PMOS the electrode was still 53 uV short of vexc 490 ns after the step at ss, -40 C and 1.62 V, against 10 uV within 1 us. The switch has only 0.9 V of gate drive there. It was doubled to 20 um, which leaves 1 uV at the same point.

## Fine dwell ended up to 1.9 codes from balance
With the count at the end of the dwell taken as the result of a half, the logic testbench's sweep left up to 1.902 codes of error at every capacitance, against a budget of one code. A decision acts half a cycle after it is taken and the integrator lags about another half, so the bang-bang loop settles into a limit cycle of about six cycles, and both halves end at the same phase of it, so their errors add. Each half first took the midpoint of the highest and lowest running counts over its last six dwell cycles, which left at most 0.427 code in the same sweep (`make logic` against `make logic-plain`). It now takes the mean of the running count over its last 12 dwell cycles, two periods of the limit cycle, which averages several decisions against noise and leaves the same 0.427 code in the sweep.

## Rounding of the code subtracted
The code was first rounded by adding a one-bit signed constant, which is -1 in SystemVerilog, so the rounding went the wrong way. It now adds an unsigned one.

## Kit transistors ignore mult for current
A beta multiplier drawn with `mult=4` on its wide PMOS sat at about 25 nA in the startup testbench, because the kit's ngspice models use mult only to scale mismatch. An amplifier device with `w=10 mult=2` also carried half the current of `w=20`. Ratios are now set with the total width and nf, or with repeated instances.

## Bias start-up handed off too early
At ss_cold the first start-up circuit released the reference while its current was still a few nA, because the pull-up on the sense node was gated by the reference itself. A constant weak pull-up stack now works against a mirror of the reference current, so the start-up device is released only above 15% of the final current.

## Start-up device across both diodes
The first start-up device tied the PMOS gate line to the NMOS gate line, which put the two diode-connected devices in series across 1.62 V and held the reference off. It now pulls the PMOS gate line to vssa.

## Ringing in the start-up current record
At ff_hot the bias current never entered the 0.1% band in the start-up bench. The cause was trapezoidal ringing in the current of the 0 V ammeter, not drift, and the bench now integrates with Gear's method.

## Amplifier sinks and mirror in triode
In the gain testbench the folding sinks sat at 0.276 V against a saturation voltage of 0.288 V, and the top mirror at 0.221 V against 0.259 V. This cut the gain with the output at vcm - 0.45 V to 59.7 dB at ss_hot and let common-mode bias noise turn into differential noise. Both were doubled in width, which raised the gain by about 7 dB and the low-swing gain to 64.8 dB.

## Amplifier power-down leakage
With the output PMOS gate pulled to vdda, DIBL leakage of the 170 um device left 1.56 uA at ff_hot in the supply testbench, against the amplifier's 1.5 uA share. A standard-threshold cut-off PMOS in its source, gated by en, leaves 0.69 uA.

## Comparator decisions depended on the corner
The first comparator resolved 50 uV at tt only in the comparator testbench (4 to 7 of 12 decisions elsewhere). Its preamplifier gain was about 24 and its first stage slow, and the latch's reset kickback returned through the second stage and left a few hundred uV at the latch 50 ns later, so the outcome followed the previous decision. The preamplifier now has three resistor-loaded stages with a gain of 49 to 75, a 290 fF capacitor on each latch input sets its dominant pole, and an equaliser shorts the last stage's outputs for 8 to 15 ns after each rising edge. The latch input is then the same for every history to within 1 uV, and all 12 decisions are right at every corner.

## Comparator stages in triode at ff_hot
With the lvt threshold near 0.12 V at ff, 125 C, the second and third pairs had only about 0.15 V across them and a repeated -50 uV decision came out wrong. Their wells are now tied to vdda, so body effect raises their gate voltage. Loads raised for more gain also pushed the first stage into triode there, and were set back to 0.4 V of drop.

## Comparator power-down leakage
Minimum-length standard PMOS devices leak about 0.2 uA per um at ff, 125 C, and the comparator drew 0.59 uA in power-down in the comparator testbench with the clock running. Every PMOS that is off in power-down is now 0.25 um long, and a standard-threshold PMOS gated by en sits in the latch tail, which leaves 8 nA.

## Comparator decisions inverted by a coarse time step
At ss_cold four small decisions came out inverted in the comparator testbench. A 200 ps step across the regeneration flipped the result, while a finer step resolved correctly. The testbench limits its step to 50 ps, and the larger latch signal of the present preamplifier decides correctly with either step.

## Whole conversion at the edge of its 4-minute budget
With the present comparator the convert bench at tt takes 3 min 29 s to 4 min 5 s on one thread of this machine, against 4 minutes. An `rusage` of the run shows 1839 equations, 62 thousand accepted and 22 thousand rejected time points and 365 thousand Newton iterations, with three quarters of the time in device evaluation. The first comparator took 243 thousand iterations for the same conversion, so its equaliser and three-stage preamplifier cost about half again. Larger print steps (1 ns, then 5 ns, then 10 ns) brought the run from 3 min 22 s with the first comparator to its present time without moving the code by more than half a code. Gear integration was slower, and a larger truncation tolerance changed nothing. A looser reltol (2e-3) and device bypass were faster (160 s) but moved the code by 0.5 and 3 codes, so neither is used. The item stays open in `signoff/pending`.

## Gate capacitance missing from the gm/ID tables
The first tables came from a DC sweep, in which ngspice computes no capacitances, so every cgg entry was zero and the amplifier's sizing script placed its summing-node and folding poles with no gate load. The tables are now made from one operating point a gate voltage. With the corrected tables the script asks for 3.29 pF of Miller capacitance where the netlist has 3.06 pF, which was set from the gain testbench's measured gain-bandwidth (14.6 MHz at tt, schematic).

## Amplifier noise set by the folding sinks
The first amplifier had 36.7 nV/rtHz at its input at 100 kHz and tt, and its flicker corner was near 100 kHz, in the integrating case of the stability testbench (schematic, `.noise` with `print all` at one frequency). The two folding sinks made 74% of that power, half thermal and half flicker, because they carried 50 uA each at gm/ID 8.6, more transconductance than the input pair's 300 uS, and the kit's nfet_01v8 model gives them a thermal noise factor near 2.3, where a long channel has 2/3. The sinks now have 1.87 kohm of res_high_po_0p35 in their sources (gm R of about 2.7), so the resistor sets their noise and holds their flicker down. The tail current was doubled to 120 uA and the pair runs at gm/ID 14, which gives 868 uS. The same bench gives 10.1 nV/rtHz at tt and at most 12.0 nV/rtHz at the four corners, with flicker corners (where the density is 1.41 times the white floor) of 20 to 32 kHz.

## Bias noise coupled through the input pair's gate capacitance
When the pair was made 1.5 um long for flicker, the noise at 100 kHz rose from 9.0 to 10.1 nV/rtHz at tt in the stability testbench, and the flicker noise of the bias block's NMOS grew to 44% of the total at 10 kHz. The bias current's noise is mirrored into the tail and moves the tail node, and the pair's gate-source capacitance carries that movement onto the summing node, which only capacitors hold. The pair is now 1.1 um long, which balances its own flicker against this path.

## Amplifier slew rate limited by the folding branches
With 22 uA in each folding branch the integrator output moved 0.4 V of a 0.8 V step at 4.9 V/us at tt and 3.4 V/us at ss_cold, in the slew testbench. The tail current is larger than a sink's, so while slewing the steered pair device runs into triode as its folding node rises and the other half keeps the excess, and only twice the branch current reaches the Miller capacitor. The sinks now carry ten times the bias diode's current (40 uA a branch at tt), and the floating class-AB pair, the top mirror and both cascodes were widened for it. The testbench gives 5.10 V/us at ss_cold and 7.24 V/us at tt.

## Gain-bandwidth spread wider than its window
The gain testbench gives 11.05 MHz at ss_cold and 17.79 MHz at ff_hot, against a plan of 12 to 16 MHz. The bias block makes a current that follows the poly resistor, a weak-inversion pair turns it into a transconductance that follows it too (733 to 980 uS), and the Miller capacitor follows the MIM corner in the same direction, so the ratio is 1.61 where the window allows 1.33. The capacitor was first set so that the two ends missed by about the same factor, and was then cut by 8% for the slew rate at the fast cold crossing (below), which gives 12.04 MHz at ss_cold and 19.4 MHz at ff_hot. A narrower spread needs a bias whose transconductance tracks the Miller capacitor, which this bias block does not make. The phase margin stays above 66 deg at every corner, and the model's noise, which the upper bound was to hold, is at most 0.77 fF at ff_hot.

## Top of the amplifier in triode at ff_hot
At ff_hot the output PMOS needs only 0.35 V of gate drive, and the top mirror and its cascode, which carry 60 uA there, cannot both saturate under it, and the folding cascodes also leave saturation. The open-loop gain at ff_hot is 74.0 dB in the gain testbench (65.1 dB before the resizing), which no row holds. Making the output PMOS narrower raised its gate drive but made the stability testbench's ac solution unusable (next entry), so it was kept at 85 um.

## Loop gain unusable in one stability case
With the output PMOS at 70 um the integrating case with 4.4 pF gave a loop gain that wound through several turns above 10 kHz at tt, and a phase margin of -256 deg, while the other three cases gave about 85 deg. The same deck without the amplifier copy that loads that case's summing node gave 85 deg, and loading the dummy's output did not help, so the ac solution of the deck is ill-conditioned rather than the loop unstable. The loop-gain script now refuses a margin outside one turn, and the sizes in use give consistent margins at every corner.

## Class-AB stack source starved at ss_cold
The current source that feeds the class-AB bias stack sits under two PMOS diodes, which take about 1.5 V at ss_cold and 1.62 V, and its source resistor then leaves it in triode at 2.4 uA instead of 5 uA. The output stage idles at 25 uA there instead of 50 uA (27 uA before the resistors were added), and the phase margin at ss_cold is still 67.8 deg in reset.

## Conversion error at ff_hot doubled with the low-noise amplifier
The convert testbench at ff_hot gave code 963 against an ideal 960.2 (0.146% FS) with the low-noise amplifier on the schematic core, where the previous amplifier gave 961.5 (0.068% FS) in the same deck. The other three corners stayed within 0.035% FS. Two single runs at ff_hot moved the code back, 961 with the output PMOS at 70 um (which takes the top mirror out of triode there) and 960.5 with each Miller capacitor 52 um square. Neither change was kept, and the cause was not pinned down. On the extracted core the same testbench gives 961 against 960.16 (0.044% FS) at ff_hot, so the schematic figure was not a property of the drawn circuit.

## Wells and substrate of the drawn core left floating
The first GDS of tutis_core did not match its schematic in `signoff extract`: every transistor body sat on a well or substrate net of its own instead of vdda or vssa, and the input pair's dummies showed as extra devices. The first-metal stub of each tap stripe started on the far side of its contact, so no tap reached its track. The stubs now start across the contact, and the dummies, with all four terminals on one net, are dropped as shorted.

## Output wire too close to the dummy MIM units
Magic's full rules found the output's third-metal wire 1.2 um from the capm of two dummy units where it leaves the feedback array through the dummy ring (capm.11, 1.34 um). The gaps between units were widened from 3 to 4 um.

## Tall fingers out of reach of their taps
With the amplifier resized for noise (fingers of 19.8 to 26 um), Magic's full rules found 71 diffusion points more than 15 um from a tap of their kind (LU.2, LU.3), because each row has its taps only along its edges. Transistors are now split into more fingers of the same total width, so that no finger is taller than 13 um. The separately degenerated folding sinks, first drawn as 24 two-finger islands, made one row 300 um long. They are now drawn ABBA over BAAB in two rows of four-finger islands.

## Comparator and amplifier offsets above their budgets
In the mismatch testbench's 12 fixed-seed samples at tt, the comparator's input offset spreads from -4.84 to 3.75 mV (sigma 2.7 mV) against a budget of 3 mV at 3 sigma, and the summing node's offset from -2.03 to 1.20 mV (sigma 0.88 mV, extracted core) against 1.5 mV. The comparator's first pair is 20 um2 of lvt PMOS, traded for a 1.5 ns stage. Both offsets cancel between the halves to first order, and with them the model left 0.086% FS at worst at 2 pF, so neither block was resized further. Once charge injection, finite gain over the swing and leakage entered the model, the same samples give 0.105 to 0.196% FS, most of it from the switches' charge, and the worst is the sample with the largest offsets of both. A 4.8 mV comparator offset leaves 27 fine units of charge on the island in each half, which moves the balance point but not the residue that the dwell sees.

## Amplifier offset of 18 mV from its sink resistors
With the low-noise amplifier the mismatch testbench gave summing-node offsets of -17.7 to 15.6 mV (sigma 8.8 mV) at tt, and the model's error at 2 pF reached 0.57% FS in five of the 12 samples. Each folding sink's 1.87 kohm source resistor was one res_high_po_0p35 strip 0.91 um long, whose mismatch moved the sink currents by several percent, and the input pair turns 1 uA of difference into 1.15 mV. Each source resistor is now sixteen strips of 29.1 um in parallel, interdigitated with the other sink's, which is 510 times the area at the same value. The same testbench then gave -2.03 to 1.20 mV and 0.048 to 0.086% FS, before charge injection entered the model.

## Model decks stopped by a parameter check
Run by hand at ss_hot, the model testbench's deck stopped on a fatal BSIM4 parameter check (negative Pclm) of the 20 um long PMOS in the start-up stack of tutis_bias. signoff runs ngspice with its own initialisation file, which skips that check, and the same deck runs there at every corner. A hand run of the model's decks must point SPICE_USERINIT_DIR at the folder that signoff writes for the bench.


## Slew rate missed at the fast cold crossing
At ff, 1.62 V, -40 C with high resistors and capacitors, a crossing that no sign-off corner covers, the slew testbench gave 4.71 V/us against the 5 V/us row, because the bias current follows the poly resistor and the Miller capacitor the MIM corner. Raising the folding sinks to 10.5 times their diode (105 uA) gave 4.67 V/us there and 5.00 V/us at ss_cold, so the first stage does not set the limit, and the change was dropped. Cutting each Miller capacitor from 47.5 to 45.5 um square (8.4 pF in all) gave 5.17 V/us at that crossing and 5.58 V/us at ss_cold, so the slew rate follows the Miller capacitance. The gain testbench then gives 12.04 MHz at ss_cold and 19.4 MHz at ff_hot, and the reset loop's phase margin is 66.5 deg at ff_hot in the stability testbench (schematic).

## Extracted conversion twice as slow as the schematic
Magic writes one transistor for each gate stripe, so the drawn core's netlist has 354 transistors where the schematic draws 89 devices with several fingers. One conversion at tt on Magic's netlist took 7 min 51 s on one thread against 3 min 15 s on the schematic, which put the three-conversion linearity testbench near 24 minutes. layout/merge_fingers.py writes the extracted netlist back with parallel fingers as one multi-finger device and keeps every wiring capacitor. The same conversion then takes 4 min 44 s and gives the same code (error 0.035862% FS against 0.035861% FS), and the linearity testbench takes 13 min 56 s.

## Mismatch sample stalled in its transient
One of the 12 samples of the mismatch testbench stopped with a time step too small at 101 ns, in the transient that measures a fine path's charge exchange. The integrator copy in the same deck was still in its integrating configuration, held only by a 1 GH inductor. It was put back in reset before the transient, after which all 12 samples ran. The same transient later stopped at ff_hot on the bias node of that copy, once the model testbench ran the deck at every corner, so the connection is now measured in the model_switch deck, whose copies have their amplifiers off and no bias.

## Closed-loop response read as a loop gain
The core's loop cannot be broken once it is drawn, so its row reads the loop gain from closed-loop responses at the two nets that leave the core. With the signal on vcm, v(sum)/v(vcm) is T/(1+T) only without common-mode gain, and the amplifier's common-mode response turned the loop phase at 100 Hz to -91 to -169 deg in the core_loop testbench. With the signal on the excitation electrode and two sensors, the two copies had the same ratio of output to summing node, so the solve for the feedback and summing-node admittances was singular, and a known-answer test showed it. The two copies now differ in their output load (30 fF and 2 pF), which separates the amplifier's transconductance and output admittance from the feedback network. On the schematic the figure lies 1 to 1.5 deg above the stability testbench's broken loop at every corner.

## Switch charge lost in the time step
The first model_switch deck measured the net charge of one connection of each path with a 0.5 ns time step and gave -0.47 fC for cp and 0.63 fC for cn at tt (extracted core). The path's capacitance takes about 8 fC from the summing node at the closing edge and returns it at the opening edge, and the integral of those two spikes carried errors of 0.3 fC. With the step held to 0.1 ns the same deck gives -0.92 and 0.79 fC, and tightening reltol to 1e-5 moves them by less than 0.5%, so the step is now 0.1 ns.

## Every dc point in gmin stepping
Under the initialisation file that signoff writes (which sets ngbehavior=hsa), each point of a dc sweep of the model_swing deck failed its first Newton solve and fell back to gmin stepping, about 1 s a point, so the model testbench ran out of its 5 minutes at tt. Without that setting the same sweep took 7 s for 91 points. The sweeps now step 50 mV (19 points each), the leakage copy runs with its amplifier off, and the testbench took 2 min 41 s at tt in the next `signoff sim`.

## Routing stuck beside the edge pins of the logic
The first run of the logic through the stock flow, with its default core margin of 1 um, left six metal3 spacing violations that detailed routing never cleared. Output pins of code on the right edge sat beside the via stacks of a fourth-metal VSS stripe, and 27 iterations took 18 minutes without moving the count below six. With a core margin of 4 um the stripes stay clear of the pins, and routing ends with no violation after five iterations in under 3 minutes. The figures come from the stock flow as the flow bench runs it, where no analog corner applies.

## LVS of the logic stopped by the platform's CDL
The flow's `make lvs` fails as installed, on any design. KLayout's LVS script stops with a pin count mismatch (6 expected, got 7) at the conb_1 instance of the platform's spare-cell macro, and that macro's instances are the only lines of the CDL that put a slash before the subcircuit's name. The error lies in the platform's cell CDL that the flow appends to the design's netlist, so nothing of the logic is compared. The flow bench leaves `make lvs` out, and the logic has no LVS.

## Switch charge counted from a clean dwell
The model's first injection term multiplied each path's charge by the connections of a dwell run without it. At ff_hot that dwell gave 17 fine connections in the first half and 11 in the second at 2 pF, so the term came to 2.44 codes and the model code to 963 against 961 from the transistors (extracted core), about 0.1% FS apart. A fine connection carries about two thirds of a fine unit there, so the dwell answers it and its connections change. The charges now land in the behavioural dwell's own loop as each path connects, and the model gives 960 at ff_hot and 1027.5 against 1026.5 at tt.

## Mismatch samples stopped by the transfer table's range
In the first CI run with the model's full code, two of the 12 mismatch samples stopped because the transfer table of the model_swing deck did not start at 0.15 V. The servo holds the output at its set level plus the amplifier's offset, 1.2 mV higher in sample 5. The table now has to cover 0.2 to 1.0 V, the output's excursion at 4 pF with Cf down to 9 pF, and a known-answer test with a 2 mV offset passes.

## Clock guard discharge pulses too short
In the first clock guard each clock edge's discharge pulse lasted about 1 ns at tt in the clockguard testbench, and each edge took the timing capacitor only from 0.36 to 0.19 V. A source resistor in the delay inverters was meant to lengthen the pulses, but with it the capacitor fell only from 0.75 to 0.63 V at each edge, so the guard tripped 64 ns after the clock stopped and 16 times with the clock running. The gate capacitor of each delay inverter had been connected by its drain, so it added no load. With its gate on the delayed node and 100 kohm in the inverter's source, a pulse lasted about 4.5 ns at tt and left the capacitor at 13 mV.

## Clock guard released one edge late at the slow corners
At ss_hot and ss_cold the gated charge-path lines came back 55 ns after the clock returned, at its second edge, in the clockguard testbench. While the guard is tripped the weak pull-up holds the timing capacitor at vdda, and one pulse through the 1 um discharge stack took it only to 0.75 V at ss_cold, above the sense inverter's threshold there. The stack devices are now 2 um wide and the delay resistors 150 kohm instead of 100 kohm, which gives pulses of 4.7 ns (ff_hot) to 7.7 ns (ss_cold), and the lines come back 1.8 to 4.0 ns after the first edge at every corner.

## Flag check of the running clocks
The first flag check of the clockguard testbench reported three errors at tt while every flag was right. One loop ran over the four flag nodes, and an `if` that compared the loop's node name was meant to expect a low flag from the two running-clock instances, but it did not select them. The running instances now have a loop of their own.

## Overrange beside err after a clock stop
The first clock-stop cases of the logic testbench expected ovr low beside err, and the two stops while rst was low failed on ovr, because the testbench's guard then kept every path dumped until the next reset and the dwell never reversed. The testbench's guard now gates only while it is tripped, as the circuit does, and a 2 pF sensor stopped for 2 us ends with code 1025.5 in the first half's dwell and 1004 in the second half's coarse phase. With err high neither code nor ovr carries meaning, so the testbench checks only err for those conversions, and both flags and the code for the conversion after them.


## Switch charge lost in a 0.1 ns step
The switch deck integrated each connection's charge with a 0.1 ns step. With the make-before-break drive the phases overlap for about 0.25 ns, and the net charge of a connection on the schematic read -0.60, -0.43 and -0.93 fC at tt for delay inverters of 0.15, 0.5 and 1 um, with no trend. At 10 ps the same connection read +0.007 fC, and at 5 ps +0.024 fC, so the deck now steps at 10 ps. The drive that it replaced read +0.28 fC at 0.1 ns and +0.52 fC at 10 ps on the schematic. The exchange copies need no such step and run in their own deck at 0.1 ns.

## One transistor's gate coupled to its path end
With the make-before-break drive the extracted core gave -1.0 fC a connection on cp and +3.2 fC on fn at tt, against 0.02 to 0.06 fC on cn and fp. The lines that move in mid-transition (the PMOS gates and the delayed phases) had unequal coupling to the path ends: 2.35 fF from fn's delayed phase, whose trunk ran beside efn's where the short vtn trunk left a gap, and 1.66 fF from cp's summing PMOS gate, the first transistor of its row. Removing those two capacitors from the extracted netlist brought every path under 0.09 fC. The tap trunks now run the whole length of the path ends' trunks, and each path's dump transistors are drawn first, which gives 0.015 to 0.068 fC at the four corners.

## Exchange of the drawn fine path
The charge that a fine connection takes from a summing node 50 mV above vdump grew from 0.17 pF per volt on the previous drawn core to 1.49 pF per volt at tt with the new switch rows, against 0.12 pF per volt on the schematic with the same drive. It flowed in the 20 ns after both edges. In the drawn core each phase line carries 110 to 140 fF of track and trunk, and the minimum and 0.5 um delay inverters stretched the overlap of the two phases from 0.25 ns to several ns, while the summing node was tied to vdump through both switches. The phase and delay inverters are now 0.84/1.68 um at 0.15 um, which gives 0.39 pF per volt at tt. The rest is not yet explained, and the model carries the measured figure, with the plausibility bound of its block figures raised from 1 to 3 pF per volt. The same change raised the net charge of a fine connection to 0.110 fC at tt and 0.159 fC at ss_cold (0.061 fC at ff_hot), above the 0.1 fC row. Why a shorter overlap raises the charge is not yet found.

## Power-down current of the switch drivers at ff_hot
The first `.ci/run` of the make-before-break drive gave 5.07 uA in power-down at ff_hot against the 5 uA row (powerdown testbench, extracted core). A 0 V source in each block's supply showed 0.95 uA in each of the four steering drivers and 0.90 uA in the two electrodes' drivers, and the operating point of one steering switch put it all in the off PMOS: pfet_01v8 at 0.15 um leaks 224 nA/um at ff, 1.98 V, 125 C, and at 0.18 um 8.2 nA/um, where the NMOS of the same length leaks 0.2 nA/um. Every PMOS of the steering drivers and of the excitation's gates is now 0.18 um long and 1.2 times as wide, and the same testbench gives 0.70 uA.

## Switch charge from the phase tracks beside each other
After the stronger phase inverters a fine connection still put 0.10 fC on the summing node at tt and 0.145 fC at ss_cold, each path with the same sign (switch deck, extracted core). Moving single groups of wiring capacitors to ground in a copy of the extracted netlist found the cause: with every coupling between a pair's own phase lines moved, the charges fell to -0.03 to +0.01 fC, and with only the gs-gd, gsb-gdb and gd-gsb couplings (41 to 50 fF each, second-metal tracks beside each other over the width of the core) -0.04 to +0.004 fC. These lines move within a nanosecond of each other at both edges, and their coupling evidently upsets the mirror image of connect and release; the waveforms were not traced further. The driver and gate rows now sort their tracks by phase, so that each track runs beside the same phase of another pair; this left a pair's own couplings at 2 to 4 fF. It moved the trouble to whichever track ran next to the devices in the row of the PMOS switches: that track coupled 1.7 fF to cn's path end, and cp read +0.21 fC, then -0.18 fC with the dump phases sorted first. The body's track now runs next to the devices in these rows, and the switch deck gives 0.001 to 0.012 fC a fine connection and 0.020 to 0.045 fC a coarse one at the four corners, with the fine path's exchange at 0.32 to 0.41 pF per volt.

## Conversions three times slower with the new switch rows
One conversion of the extracted core at tt took 10 min 48 s on one thread with the make-before-break rows and the clock guard, against about 4.5 min before, and the linearity run of three conversions set CI at 75 minutes. A 16 us transient of the same deck took 124 s with the guard and 98 s with its gates bypassed, and ngspice's own statistics put 47 of those seconds in factoring and solving the matrix with its default solver. With `.option klu` in the converter testbench the same 16 us took 84 s, and the whole conversion took 7 min 46 s with the same code (1027). With KLU, the 16 us run took 97 s and 19476 time points with the guard and 80 s and 16776 time points with its gates bypassed, both on a quiet machine, so the guard's discharge pulses, whose ends fall between the clock's edges, cost about a sixth of the time. The switch deck simulated 1015 ns at 10 ps; its connections now last 20 ns in 50 ns windows, which gives the same charges within 0.001 fC at tt in 43 s.

## Stretch error at 2 pF still missed at ss_cold
The margin row holds the error at 2 pF to 0.05% FS at every corner on the extracted core. The first cut of the make-before-break rows gave 0.060% FS at tt (code 1027 against 1025.8) in the first `.ci/run` of that cut, and 3 of the 4 corners missed the row. With the phase tracks sorted and the driver PMOS at 0.18 um, `signoff sim ... convert` gives 0.036% FS at tt (1026.5), 0.039% at ss_hot (1201.5 against 1200.6), 0.044% at ff_hot (961 against 960.15) and 0.054% at ss_cold (1099.5 against 1098.3). The model bench at ss_cold gives 0.051% FS, of which 0.77 code is the amplifier's finite gain-bandwidth (11.4 MHz there), 0.25 code the estimator's residue and 0.09 code the coarse to fine ratio. The gain-bandwidth term is Cx's code over 2 pi GBW Rc Cf, so it is 0.07% of the code at every corner, and the poly and MIM corners largely cancel in it. By estimate, not by a run, another 20% of amplifier current would buy about 13% of gain-bandwidth at gm/ID 14, about 0.1 code, and would take the 0.655 mW of active power at tt past its 0.75 mW row, because the amplifier draws most of the 364 uA. The row therefore stays open after these two attempts.

A third attempt cut each Miller capacitor from 45.5 to 40.7 um square in a trial copy of the schematic and the drawn core (DRC and LVS clean). The model bench's gain-bandwidth at ss_cold rose from 11.4 to 14.2 MHz, its term fell from 0.77 to 0.62 code and the model's error at 2 pF to 0.028% FS, and the stability bench's worst phase margin was 63.1 deg (ff_hot). The transistor conversions did not move: 1099.5 at ss_cold (0.055% FS) and 1026.5 at tt (`signoff sim ... convert` of the trial copy). Whatever holds the transistor code at ss_cold an output step above the model's is not the gain-bandwidth alone, and the change was not kept.

## Ratio figures on single decisions of the injection term
The first cut of the ratio figures took each mean code as the code less the estimator's residue, with the injection term at the conversion's own charge. At tt the differential ratio (a - b) / (a + b) at (2.5, 1.5) pF then drifted 8.69 ppm/K from 27 to -40 C, against the 2 ppm/K row, and at ff_hot a / Cref at (3, 2) pF read 1.50053, 5.3e-4 from 1.5 against 2e-4 (`signoff sim signoff/tutis.toml model`, block simulations of the extracted core). The injection term of each conversion showed the cause. At tt only the 1.5 pF conversion beside 2.5 pF carried one, -0.25 code at 27 C and none at -40 or 125 C, and at ff_hot the numerator and denominator of a / Cref carried +0.25 and -0.25 code. Each is one decision of the noiseless behavioural dwell, tipped by switch charge of a few hundredths of a code (0.034 fC at most a coarse connection at tt), so it is quantisation of the same kind as the residue, which a conversion's noise spreads over the neighbouring charges. Without the injection terms the worst drift was 0.39 ppm/K and the worst error 1.18e-4. The mean code now takes the injection term averaged over 32 charges across one code about the conversion's own, and the worst drift is 0.31 ppm/K and the worst error 9.6e-5 (ff_hot). The undithered figures are still printed beside them.

## Clock guard blind to a stretched clock phase
The pulse-discharged guard tripped 287 ns after the last edge at tt, 229.6 ns at ff_hot and 430.5 ns at ss_hot (`signoff sim signoff/tutis.toml clockguard`, schematic), so a phase stretched to 170 ns went unflagged. Each nanosecond by which a coarse-phase phase outlasts its 50 ns moves the code by about 0.075 code (`make stretch`, extracted layout), so the guard must trip between 80 ns, above the 60 ns phase of a 40/60 clock, and 200 ns at every corner. The guard now has one timer for each clock level, so no discharge pulse is needed. Each timer's capacitor of 0.31 pF charges through 800 kohm of poly while the clock is at its level and is held empty while the clock is at the other level, and a sense inverter with a pull-up trips it. The clockguard testbench gives 95.0 ns (ff_hot) to 170.7 ns (ss_cold) at the four corners (`signoff sim signoff/tutis.toml clockguard --corner tt,ss_hot,ss_cold,ff_hot -j 2`) and 92.7 ns at ff, -40 C, 1.98 V with low passives (`make guard-fastest`), with no trip at 40 and 60% duty, no gating or flag error and at most 1.3 nA in power-down.

## Clock guard trip spread by its sense inverter
The first timers sensed their capacitors with an inverter of two 0.42/1 um standard devices, and tripped 98.8 ns (ff, -40 C, 1.98 V, low passives) to 194.2 ns (ss_hot) in the clockguard testbench, a ratio of 1.97, where the poly and the MIM capacitor alone spread 1.77 over the same corners. The inverter's threshold rose with temperature from 0.37 to 0.40 vdda in a DC sweep (a scratch deck under `signoff sim` at the five corners, not kept), as the poly's resistance does, and at ss_cold the ramp ran 0.12 V past it before the guard tripped, because both standard devices barely conduct at the switching point at 1.62 V and -40 C. In the same sweep of about 40 sizings a strong NMOS against a weak PMOS held the threshold flatter over temperature, and low-threshold-voltage devices conducted at the switching point at ss_cold. The sense inverter is now a 1/1 um nfet_01v8_lvt against a 0.42/2 um pfet_01v8_lvt, with its threshold near 0.35 vdda, the ramp overruns it by 36 mV at ss_cold, and the trip spreads 1.84 over the five corners.

## Switched poly of the clock guard's timers cost time steps
The first timers switched their poly's supply with the clock, so the whole poly chain swung between vssa and vdda at every edge. A copy of the convert deck cut to 16 us (`signoff sim` at tt, extracted core) took 19494 time points, against 19038 with the pulse-discharged guard and 16882 with the timers removed. Each poly is now fed from vdda whenever en is high, and while its capacitor is held empty its current flows to vssa through the clearing device, so its nodes hardly move at an edge. The same 16 us take 18161 time points, 41% fewer for the timers than with the pulse-discharged guard, for about 1 uA more supply current at tt (4.5 uA in the clockguard testbench with the paths toggling, against 3.5 uA).

## Clock guard power-down current not judged at tt
At tt the clockguard testbench prints 0.00013 to 0.00017 uA in power-down, and `signoff sim` took the figure for one that lacks its unit's prefix and left the guard_powerdown row unmeasured there. The figure is printed in uA, and the bench now lists it in as_printed.

## Linearity runs' coarse paths apart by 1.2e-4
The first cut of the linearity bench ran its three conversions side by side and refused runs whose Rc differed by more than 1e-4, taking them for runs of different netlists. At tt the three runs gave 1.60264, 1.60274 and 1.60283 Mohm for 0.5, 2 and 3.5 pF (`signoff sim signoff/tutis.toml linearity --corner tt`), because the tap currents follow the summing node's small excursion with the sensor's charge. The bound is now 1e-3 and the INL takes the mean Rc, which moves the full scale of the INL by under 1e-4 of itself. The codes were 257, 1026.5 and 1796.5, as in the one-run deck, and the INL 0.0122% FS.

## Linearity conversions held two at a time
The model bench's first cut of its temperature runs held every ngspice run of the shared runner (benches/spice.py) to two at once, so that the tt bench would not take more cores than its own. The linearity bench goes through the same runner, so in the first clean-clone `.ci/run` of the ratio modes its three conversions ran two and then one, 21 min against about 10 min side by side, and the CI took 3396 s. The limit is removed. Each run keeps one thread, and the model bench now runs its noise, pair and block decks side by side as well, which brings one model bench at tt from about 4.3 min to 1 min 47 s and at ss_hot to 67 s with the same figures (`signoff sim signoff/tutis.toml model`).

## Guard ring corners too close in local interconnect
The first drawing of the excitation block's guard ring failed li.3 at the ring's corners in KLayout's and Magic's DRC (`signoff run signoff/excitation.toml --only drc,lvs`). Each side's local interconnect was inset 0.04 um from its own tap, so the pieces of two sides met corner to corner 0.08 um apart. The sides now overlap at the corners in every layer, and only the top and bottom sides carry cuts there.

## Clock guard trip moved out by its drawn wiring
The first drawn guard tripped 118.3 ns (ff_hot) to 215.1 ns (ss_cold) after the last edge, and 156.9 ns at tt, against the 200 ns row (`signoff run signoff/clockguard.toml`, extracted layout). The extraction put about 32 fF on each ramp, 13 fF of it the overlap of the MIM unit's plates that Magic reports as wiring, and 41 to 47 fF on each sense output, which ran through the bus to the NAND at the far end of the logic rows, against estimates of 3 and 1 fF. In copies of the tt deck with groups of wiring capacitors removed, the guard tripped at 124.5 ns with none, and the ramps' capacitors alone added 15.2 ns, the sense outputs' 12.7 ns and the rest 5.4 ns. With the NAND beside the logic's trunks, the sense outputs between supply lines on the bus and every ramp track in a channel of its own, each ramp and sense output still carried 30 fF and the guard tripped at 207.8 ns at ss_cold. The ramp capacitor is now 11 um square instead of 12.3 um, and the NAND and its inverter have short rows of their own next to the bus, which leaves 28 fF on each ramp and 22 to 23 fF on each sense output. The guard now trips 94.2 ns (ff_hot) to 170.5 ns (ss_cold) and 124.9 ns at tt (`signoff sim signoff/tutis.toml clockguard --corner tt,ss_hot,ss_cold,ff_hot -j 2`) and 91.9 ns at ff, -40 C, 1.98 V with low passives (`make guard-fastest`), both on the extracted layout. The sense outputs' wiring also slows the release, and the lines pass again 4.8 to 10.7 ns after the clock's first edge at the four corners, against 1.9 to 3.9 ns on the schematic.

## Clock guard too tall for the macro's free corner
The first drawn guard, with four 200 um poly units in each timer's chain, was 80.0 x 234.3 um, and the only free corner of the macro big enough for it, above the core's resistor array beside the bias, is 188 um tall. Each chain is now eight 100 um units in series, in the schematic as in the drawing, and the guard is 105.0 x 136.7 um. The trip moved from 170.5 to 175.9 ns at ss_cold and is 97.4 ns at ff_hot (`signoff run signoff/clockguard.toml`, extracted layout), within its rows.

## Excitation supply joined only through the substrate
The first macro drawing passed its own wiring check and KLayout's and Magic's DRC, but LVS found the excitation's NMOS switch reaching vssa only through the substrate (`signoff run signoff/analog.toml --only lvs`). The strap meant to join the excitation's vssa to the ring ran from the block's strap back to itself, and the leaf's own LVS had passed because its vssa label named the piece. The leaves are placed without their labels, so the macro now joins every leaf supply to its ring by the same strap function, and LVS matches.

## Sense route beside the reset switch's gate lines
The first sense route ran straight down from the core's sum trunk, 2 um from the right end of the switch rows, where the reset switch's gate lines end. The macro's extraction gave the route 9.6 fF and 0.24 fF to the reset switch's buffered gate, against 0.05 fF to any clocked line (`make route-loads`). The route now jogs on fourth metal below the core's summing-node run and goes down on third metal beside the capacitor array's dummies, with 7.3 fF and at most 0.020 fF to any net that is not a supply or a reference.

## Comparator threshold 2 mV off once drawn
The first drawing of tutis_comparator took every net, the latch's among them, out to one set of third-metal trunks beside the widest row. The extracted latch nodes l1 and l2 then carried 53 and 56 fF of wiring against 2 fF estimated, the output resolved in 8.4 ns against 1.7 ns, and the threshold moved to -2.0 mV at tt (comparator bench of signoff/tutis.toml, extracted comparator). Reordering the tracks moved it to -1.0 and +0.8 mV without bringing it near zero. Capacitors of 0.5 fF added to a copy of the extracted netlist showed why: at tt the threshold moves by about 0.4 mV for each femtofarad on l1 or d1 alone, 0.5 mV for each femtofarad between d1 and ctl and 1.25 mV for each femtofarad between l1 and ctl, because the latch decides within half a nanosecond of ctl falling, while its inputs differ by only about 60 mV for each millivolt at the comparator's input. Stubs that balanced the total capacitance of l1 against l2 made it worse (+1.7 mV), because they added coupling to the nodes that rise with the latch. The latch now has short trunks of its own on each side, the right half of each latch row is the mirror image of the left, the reset gates and the sense inverters' outputs face away from the latch's tracks, and the tracks that run on to the main trunks start left of the left trunks, so that both sides are crossed alike. This left 0.38 mV at tt, 0.33 mV at ss_hot, 0.75 mV at ss_cold and 0.56 mV at ff_hot (`signoff run signoff/comparator.toml`, extracted comparator), still above the 0.5 mV aimed at for two corners. Centring the latch rows on one axis and moving the tail enable out of the latch row gave 0.24 mV at ss_cold and 0.50 mV at ff_hot but lost the decision after 100 mV of overdrive at ss_cold (11 of 12), so that drawing was not kept.

## Hairpin loads refused by LVS when shortened
The 80 and 40 kohm loads are drawn as two units joined at the top, and the halves were first shortened by 0.48 um each so that the second pair of heads would leave the kit model's resistance unchanged. LVS compares the summed length of series resistors and refused 78.43 against 79.4 um. The halves now add up to the schematic's length, and each load is about 0.7 kohm (0.9 to 1.8%) above its schematic value in the extraction.

## Conversion code one step up with the extracted comparator
With the drawn comparator the conversion of 2 pF at tt read 1027 against 1026.5 with the schematic comparator (0.061% FS against 0.036% FS of the ideal 1025.8), which misses the 0.05% FS margin rows error_margin and error_stretch at tt as well (`signoff sim signoff/tutis.toml convert --corner tt`, extracted core and comparator). The comparator's threshold of 0.38 mV leaves only about 0.002 code through the taps' offset, so the step more likely comes from the preamplifier's added lag (o1a and o1b carry 39 fF of wiring against 5 fF estimated) acting on the dwell's limit cycle. It has not been traced further. With the comparator as drawn now (its latch on trunks of its own) and every leaf extracted, the `.ci/run` of d7164a7 reads 1026.5 at tt again, and the step shows at ss_hot instead: 1202 against 1201.5 with only the core drawn and 1201.5 from the model, which puts the preamplifier's lag at 32.1 ns there against 22.4 ns with the schematic comparator.

## Conversion at ss_cold cut off by its time-out
The CI run of commit cd7e26d failed: the conversion of 2 pF at ss_cold in signoff/tutis.toml had not finished when signoff ended it at the bench's 30 minutes, so error_2pF, wakeup and error_margin had no value there. In the `.ci/run` of b6193fa on this machine the same bench took 28 minutes, with seven configurations side by side and about 20 ngspice processes on the 8 cores, against 9.1 minutes for one conversion at tt alone (545 s of analysis, 79,031 accepted and 29,222 rejected time steps). The benches that run whole conversions now have 60 minutes, and the inner limit of the command benches' own conversions is 3600 s. Every configuration but signoff/tutis.toml runs at a lower priority (nice 5), so that its conversions go first: in the `.ci/run` of d7164a7 they took 19 to 26 minutes, the niced macro conversion 42 minutes, and CI 3837 s. A trial that moved the modes' conversions into signoff/analog.toml, so that they would start at once instead of after tutis's locked rows, put fifteen conversions on the 8 cores together: each took 34 to 53 minutes, convert_ratio and convert_stop came within 7 minutes of their time-out, the processes used 450 minutes of processor time against 394, and CI took 3844 s (`.ci/run` of 456a2d9). The conversions went back to signoff/tutis.toml.
