# pfdcp: pump steering pairs both off at the crossover

## Cause

The first pump steered each PMOS source and NMOS sink between vcp and vcn with pairs driven straight from the flip-flop outputs. Their complementary gates crossed near vdd/2, while the switch nodes sat only 0.1 to 0.2 V beyond the output, so both devices of a pair were off for part of every edge. The trapped current came out later on whichever side was on, and the pump current built up over 100 ps and overshot to 31 uA. The detector bench at tt gave a local gain 29% above the slope between -500 and +500 ps.

## Fix

Each steering pair now has its own drivers, skewed so that the pair crosses where both sides conduct: a fast rise for the NMOS pairs and a fast fall for the PMOS pairs. The pump current then follows UP and DN within their own edges.
