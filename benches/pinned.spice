* shuquad bench: the macro enabled at DC, its tank pinned to VCM for the operating point
.include macro.spice

* The tank also has a DC state with conveyor 1 saturated. Large inductors pin A and B to VCM at DC only:
* at 35 kHz they add 5 nS, 0.07 % of 1/R2.
Lpina xbench.xdut.a vcm 1k
Lpinb xbench.xdut.b vcm 1k
