# Pin capacitance check at typ_stress

Every input pin is measured at the capacitance point of bench/sweeps.toml (template slew index 0, load index 1). The second deck integrates the charge drawn through the pin from the start of a straight input ramp to its delay threshold, per edge, divides it by the swing to that threshold, and the written value must lie within 1 % of it. A kit sg13g2_inv_1 then drives the pin and, in a second run, a capacitor of the written value. The two 50 % delays must agree within 5 % or 1 ps, whichever is larger. The delay-equivalent capacitance gives the driver the same delay as the pin. A flip-flop pin is measured from every level of the other inputs and both stored states, each set by events inside the transient; its edge names the state of the second deck's largest value, where the driver runs too. Capacitances are in fF and delays in ps.

| cell | pin | edge | written | kit | second deck | delay-equivalent | driver delay, pin | driver delay, written | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | rise (D=1 Q=0) | 2.6011 | 2.9700 | 2.6028 | 2.5872 | 24.164 | 24.206 | pass |
| sg13g2_dfrbp_1 | CLK | fall (D=1 Q=1) | 2.5177 | 2.5358 | 2.5179 | 2.4880 | 21.681 | 21.752 | pass |
| sg13g2_dfrbp_1 | D | rise (CLK=0 Q=0) | 1.1347 | 1.4166 | 1.1353 | 1.1047 | 19.722 | 19.813 | pass |
| sg13g2_dfrbp_1 | D | fall (CLK=0 Q=0) | 1.1839 | 1.6825 | 1.1838 | 1.1348 | 18.388 | 18.510 | pass |
| sg13g2_dfrbp_1 | RESET_B | rise (CLK=1 D=0 Q=0) | 3.4613 | 5.2146 | 3.4636 | 3.4674 | 26.755 | 26.736 | pass |
| sg13g2_dfrbp_1 | RESET_B | fall (CLK=1 D=0 Q=0) | 3.7312 | 5.0747 | 3.7299 | 3.7085 | 24.563 | 24.617 | pass |
| sg13g2_dfrbp_2 | CLK | rise (D=1 Q=0) | 2.6013 | 2.9800 | 2.6030 | 2.5874 | 24.165 | 24.206 | pass |
| sg13g2_dfrbp_2 | CLK | fall (D=1 Q=1) | 2.5179 | 2.5446 | 2.5181 | 2.4882 | 21.681 | 21.752 | pass |
| sg13g2_dfrbp_2 | D | rise (CLK=0 Q=0) | 1.1350 | 1.4204 | 1.1353 | 1.1047 | 19.722 | 19.814 | pass |
| sg13g2_dfrbp_2 | D | fall (CLK=0 Q=0) | 1.1839 | 1.6863 | 1.1838 | 1.1348 | 18.388 | 18.510 | pass |
| sg13g2_dfrbp_2 | RESET_B | rise (CLK=1 D=0 Q=0) | 3.4615 | 5.2655 | 3.4638 | 3.4676 | 26.755 | 26.737 | pass |
| sg13g2_dfrbp_2 | RESET_B | fall (CLK=1 D=0 Q=0) | 3.7312 | 5.1253 | 3.7300 | 3.7086 | 24.563 | 24.617 | pass |
| sg13g2_dlhq_1 | D | rise (GATE=0 Q=1) | 1.9097 | 2.3119 | 1.9098 | 1.8834 | 22.070 | 22.148 | pass |
| sg13g2_dlhq_1 | D | fall (GATE=0 Q=0) | 1.8571 | 2.2534 | 1.8576 | 1.8202 | 20.071 | 20.161 | pass |
| sg13g2_dlhq_1 | GATE | rise (D=1 Q=0) | 2.1628 | 2.5811 | 2.1641 | 2.1438 | 22.847 | 22.904 | pass |
| sg13g2_dlhq_1 | GATE | fall (D=1 Q=0) | 2.2179 | 1.6878 | 2.2185 | 2.1846 | 20.952 | 21.033 | pass |
| sg13g2_dllrq_1 | D | rise (GATE_N=1 Q=1) | 1.9044 | 2.2574 | 1.9044 | 1.8768 | 22.050 | 22.132 | pass |
| sg13g2_dllrq_1 | D | fall (GATE_N=1 Q=0) | 1.8552 | 1.8197 | 1.8558 | 1.8175 | 20.065 | 20.156 | pass |
| sg13g2_dllrq_1 | GATE_N | rise (D=0 Q=0) | 2.1594 | 2.5669 | 2.1608 | 2.1399 | 22.835 | 22.894 | pass |
| sg13g2_dllrq_1 | GATE_N | fall (D=0 Q=1) | 2.2127 | 1.9733 | 2.2126 | 2.1767 | 20.934 | 21.020 | pass |
| sg13g2_dllrq_1 | RESET_B | rise (D=0 GATE_N=0 Q=0) | 2.4697 | 3.1003 | 2.4698 | 2.4628 | 23.796 | 23.816 | pass |
| sg13g2_dllrq_1 | RESET_B | fall (D=0 GATE_N=0 Q=0) | 2.5007 | 2.8695 | 2.5003 | 2.4634 | 21.621 | 21.711 | pass |
| sg13g2_sdfbbp_1 | CLK | rise (D=1 SCD=1 SCE=1 Q=1) | 2.5962 | 3.0629 | 2.5980 | 2.5818 | 24.148 | 24.191 | pass |
| sg13g2_sdfbbp_1 | CLK | fall (D=1 SCD=1 SCE=1 Q=0) | 2.5166 | 2.9689 | 2.5166 | 2.4862 | 21.676 | 21.749 | pass |
| sg13g2_sdfbbp_1 | D | rise (CLK=0 SCD=1 SCE=0 Q=1) | 1.4092 | 2.0085 | 1.4109 | 1.3666 | 20.515 | 20.644 | pass |
| sg13g2_sdfbbp_1 | D | fall (CLK=0 SCD=1 SCE=0 Q=1) | 1.3678 | 1.9481 | 1.3684 | 1.3011 | 18.800 | 18.964 | pass |
| sg13g2_sdfbbp_1 | RESET_B | rise (CLK=0 D=0 SCD=0 SCE=1 Q=0) | 1.4941 | 1.7391 | 1.4952 | 1.4804 | 20.859 | 20.900 | pass |
| sg13g2_sdfbbp_1 | RESET_B | fall (CLK=1 D=1 SCD=1 SCE=1 Q=0) | 1.4456 | 1.7391 | 1.4456 | 1.4239 | 19.103 | 19.155 | pass |
| sg13g2_sdfbbp_1 | SCD | rise (CLK=1 D=0 SCE=1 Q=1) | 1.4708 | 1.9964 | 1.4698 | 1.4509 | 20.770 | 20.830 | pass |
| sg13g2_sdfbbp_1 | SCD | fall (CLK=1 D=1 SCE=0 Q=0) | 1.4339 | 1.9572 | 1.4334 | 1.4098 | 19.068 | 19.127 | pass |
| sg13g2_sdfbbp_1 | SCE | rise (CLK=0 D=1 SCD=1 Q=0) | 2.9402 | 3.9148 | 2.9417 | 2.9284 | 25.172 | 25.207 | pass |
| sg13g2_sdfbbp_1 | SCE | fall (CLK=1 D=1 SCD=1 Q=0) | 2.8173 | 3.1698 | 2.8163 | 2.7782 | 22.372 | 22.465 | pass |
| sg13g2_sdfbbp_1 | SET_B | rise (CLK=0 D=1 SCD=1 SCE=1 Q=0) | 4.4901 | 5.2463 | 4.4905 | 4.5064 | 29.776 | 29.728 | pass |
| sg13g2_sdfbbp_1 | SET_B | fall (CLK=0 D=1 SCD=1 SCE=1 Q=1) | 4.4818 | 5.2463 | 4.4815 | 4.4777 | 26.352 | 26.361 | pass |

## Misses

None.
