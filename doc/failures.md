# Design failures

Each entry is a failure met while designing TUTIS, with its cause and the fix.

## Excitation switch never closed
The first excitation netlist left exc near 0.1 V in both states. The PMOS gate buffer took the delayed inverted phase, so the gate sat at vdda while the NMOS was also off. The buffer now takes the phase itself.

## Excitation settled slowly at ss_cold
With 10 um of lvt PMOS the electrode was still 53 uV short of vexc 490 ns after the step at ss, -40 C and 1.62 V, against 10 uV within 1 us. The switch has only 0.9 V of gate drive there. It was doubled to 20 um, which leaves 1 uV at the same point.

## Fine dwell ended up to 1.9 codes from balance
With the count at the end of the dwell taken as the result of a half, the logic testbench's sweep left up to 1.902 codes of error at every capacitance, against a budget of one code. A decision acts half a cycle after it is taken and the integrator lags about another half, so the bang-bang loop settles into a limit cycle of about six cycles, and both halves end at the same phase of it, so their errors add. Each half now takes the midpoint of the highest and lowest running counts over its last six dwell cycles, which leaves at most 0.427 code in the same sweep (`make logic` against `make logic-plain`).

## Rounding of the code subtracted
The code was first rounded by adding a one-bit signed constant, which is -1 in SystemVerilog, so the rounding went the wrong way. It now adds an unsigned one.
