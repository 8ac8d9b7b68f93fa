# Pin capacitance check at typ

Every input pin is measured at the capacitance point of bench/sweeps.toml (template slew index 0, load index 1). The second deck integrates the charge drawn through the pin from the start of a straight input ramp to its delay threshold, per edge, divides it by the swing to that threshold, and the written value must lie within 1 % of it. A kit sg13g2_inv_1 then drives the pin and, in a second run, a capacitor of the written value. The two 50 % delays must agree within 5 % or 1 ps, whichever is larger. The delay-equivalent capacitance gives the driver the same delay as the pin. A flip-flop pin is measured from every level of the other inputs and both stored states, each set by events inside the transient; its edge names the state of the second deck's largest value, where the driver runs too. Capacitances are in fF and delays in ps.

| cell | pin | edge | written | kit | second deck | delay-equivalent | driver delay, pin | driver delay, written | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | rise (D=1 Q=0) | 2.6113 | 2.9700 | 2.6130 | 2.5974 | 24.194 | 24.236 | pass |
| sg13g2_dfrbp_1 | CLK | fall (D=1 Q=1) | 2.5430 | 2.5358 | 2.5431 | 2.5105 | 21.735 | 21.812 | pass |
| sg13g2_dfrbp_1 | D | rise (CLK=0 Q=0) | 1.1393 | 1.4166 | 1.1401 | 1.1093 | 19.736 | 19.827 | pass |
| sg13g2_dfrbp_1 | D | fall (CLK=0 Q=0) | 1.1930 | 1.6825 | 1.1929 | 1.1423 | 18.407 | 18.532 | pass |
| sg13g2_dfrbp_1 | RESET_B | rise (CLK=1 D=0 Q=0) | 3.4702 | 5.2146 | 3.4725 | 3.4771 | 26.782 | 26.762 | pass |
| sg13g2_dfrbp_1 | RESET_B | fall (CLK=1 D=0 Q=0) | 3.7643 | 5.0747 | 3.7629 | 3.7413 | 24.641 | 24.694 | pass |
| sg13g2_dfrbp_2 | CLK | rise (D=1 Q=0) | 2.6115 | 2.9800 | 2.6132 | 2.5975 | 24.195 | 24.236 | pass |
| sg13g2_dfrbp_2 | CLK | fall (D=1 Q=1) | 2.5433 | 2.5446 | 2.5433 | 2.5107 | 21.735 | 21.813 | pass |
| sg13g2_dfrbp_2 | D | rise (CLK=0 Q=0) | 1.1397 | 1.4204 | 1.1401 | 1.1093 | 19.736 | 19.828 | pass |
| sg13g2_dfrbp_2 | D | fall (CLK=0 Q=0) | 1.1930 | 1.6863 | 1.1929 | 1.1423 | 18.407 | 18.532 | pass |
| sg13g2_dfrbp_2 | RESET_B | rise (CLK=1 D=0 Q=0) | 3.4704 | 5.2655 | 3.4727 | 3.4773 | 26.782 | 26.762 | pass |
| sg13g2_dfrbp_2 | RESET_B | fall (CLK=1 D=0 Q=0) | 3.7644 | 5.1253 | 3.7630 | 3.7414 | 24.641 | 24.694 | pass |
| sg13g2_dlhq_1 | D | rise (GATE=0 Q=1) | 1.9203 | 2.3119 | 1.9204 | 1.8934 | 22.099 | 22.180 | pass |
| sg13g2_dlhq_1 | D | fall (GATE=0 Q=0) | 1.8767 | 2.2534 | 1.8772 | 1.8366 | 20.111 | 20.209 | pass |
| sg13g2_dlhq_1 | GATE | rise (D=1 Q=0) | 2.1714 | 2.5811 | 2.1726 | 2.1517 | 22.872 | 22.930 | pass |
| sg13g2_dlhq_1 | GATE | fall (D=1 Q=0) | 2.2371 | 1.6878 | 2.2376 | 2.2013 | 20.993 | 21.079 | pass |
| sg13g2_dllrq_1 | D | rise (GATE_N=1 Q=1) | 1.9155 | 2.2574 | 1.9155 | 1.8872 | 22.081 | 22.166 | pass |
| sg13g2_dllrq_1 | D | fall (GATE_N=1 Q=0) | 1.8750 | 1.8197 | 1.8755 | 1.8341 | 20.105 | 20.204 | pass |
| sg13g2_dllrq_1 | GATE_N | rise (D=0 Q=0) | 2.1683 | 2.5669 | 2.1695 | 2.1481 | 22.860 | 22.921 | pass |
| sg13g2_dllrq_1 | GATE_N | fall (D=0 Q=1) | 2.2321 | 1.9733 | 2.2319 | 2.1935 | 20.974 | 21.067 | pass |
| sg13g2_dllrq_1 | RESET_B | rise (D=0 GATE_N=0 Q=0) | 2.4762 | 3.1003 | 2.4763 | 2.4700 | 23.816 | 23.836 | pass |
| sg13g2_dllrq_1 | RESET_B | fall (D=0 GATE_N=0 Q=0) | 2.5290 | 2.8695 | 2.5284 | 2.4905 | 21.686 | 21.779 | pass |
| sg13g2_sdfbbp_1 | CLK | rise (D=1 SCD=1 SCE=1 Q=1) | 2.6068 | 3.0629 | 2.6086 | 2.5923 | 24.179 | 24.223 | pass |
| sg13g2_sdfbbp_1 | CLK | fall (D=1 SCD=1 SCE=1 Q=0) | 2.5421 | 2.9689 | 2.5421 | 2.5089 | 21.730 | 21.810 | pass |
| sg13g2_sdfbbp_1 | D | rise (CLK=0 SCD=1 SCE=0 Q=1) | 1.4134 | 2.0085 | 1.4151 | 1.3711 | 20.528 | 20.656 | pass |
| sg13g2_sdfbbp_1 | D | fall (CLK=0 SCD=1 SCE=0 Q=1) | 1.3774 | 1.9481 | 1.3779 | 1.3095 | 18.821 | 18.988 | pass |
| sg13g2_sdfbbp_1 | RESET_B | rise (CLK=0 D=1 SCD=0 SCE=1 Q=0) | 1.4991 | 1.7391 | 1.5001 | 1.4849 | 20.872 | 20.915 | pass |
| sg13g2_sdfbbp_1 | RESET_B | fall (CLK=1 D=1 SCD=1 SCE=1 Q=0) | 1.4591 | 1.7391 | 1.4591 | 1.4354 | 19.131 | 19.189 | pass |
| sg13g2_sdfbbp_1 | SCD | rise (CLK=1 D=0 SCE=1 Q=1) | 1.4762 | 1.9964 | 1.4753 | 1.4567 | 20.788 | 20.846 | pass |
| sg13g2_sdfbbp_1 | SCD | fall (CLK=1 D=1 SCE=0 Q=0) | 1.4420 | 1.9572 | 1.4418 | 1.4163 | 19.084 | 19.147 | pass |
| sg13g2_sdfbbp_1 | SCE | rise (CLK=0 D=1 SCD=1 Q=0) | 2.9601 | 3.9148 | 2.9615 | 2.9496 | 25.234 | 25.265 | pass |
| sg13g2_sdfbbp_1 | SCE | fall (CLK=1 D=1 SCD=1 Q=0) | 2.8408 | 3.1698 | 2.8402 | 2.7996 | 22.424 | 22.521 | pass |
| sg13g2_sdfbbp_1 | SET_B | rise (CLK=0 D=1 SCD=1 SCE=1 Q=0) | 4.5015 | 5.2463 | 4.5019 | 4.5189 | 29.811 | 29.761 | pass |
| sg13g2_sdfbbp_1 | SET_B | fall (CLK=0 D=1 SCD=1 SCE=1 Q=1) | 4.5325 | 5.2463 | 4.5322 | 4.5294 | 26.470 | 26.478 | pass |

## Misses

None.
