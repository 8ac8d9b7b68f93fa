# Pin capacitance check at typ

Every input pin is measured at the capacitance point of bench/sweeps.toml (template slew index 0, load index 1). The second deck integrates the charge drawn through the pin while the input ramps, per edge, and the written value must lie within 1 % of it. A kit sg13g2_inv_1 then drives the pin and, in a second run, a capacitor of the written value. The two 50 % delays must agree within 5 % or 1 ps, whichever is larger. The delay-equivalent capacitance gives the driver the same delay as the pin. A flip-flop pin is measured from every level of the other inputs and both stored states, each set by events inside the transient; its edge names the state of the second deck's largest value, where the driver runs too. Capacitances are in fF and delays in ps.

| cell | pin | edge | written | kit | second deck | delay-equivalent | driver delay, pin | driver delay, written | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | rise (D=0 Q=1) | 2.8081 | 2.9700 | 2.8082 | 2.5871 | 24.165 | 24.817 | pass |
| sg13g2_dfrbp_1 | CLK | fall (D=0 Q=0) | 2.7316 | 2.5358 | 2.7322 | 2.5077 | 21.729 | 22.262 | pass |
| sg13g2_dfrbp_1 | D | rise (CLK=0 Q=0) | 1.1785 | 1.4166 | 1.1783 | 1.1092 | 19.736 | 19.946 | pass |
| sg13g2_dfrbp_1 | D | fall (CLK=1 Q=1) | 1.2548 | 1.6825 | 1.2549 | 1.0688 | 18.224 | 18.685 | pass |
| sg13g2_dfrbp_1 | RESET_B | rise (CLK=0 D=1 Q=0) | 3.9288 | 5.2146 | 3.9300 | 3.4392 | 26.671 | 28.099 | fail |
| sg13g2_dfrbp_1 | RESET_B | fall (CLK=1 D=1 Q=0) | 3.7230 | 5.0747 | 3.7238 | 3.6970 | 24.537 | 24.598 | pass |
| sg13g2_dfrbp_2 | CLK | rise (D=0 Q=1) | 2.8078 | 2.9800 | 2.8078 | 2.5874 | 24.165 | 24.816 | pass |
| sg13g2_dfrbp_2 | CLK | fall (D=0 Q=0) | 2.7312 | 2.5446 | 2.7318 | 2.5080 | 21.729 | 22.261 | pass |
| sg13g2_dfrbp_2 | D | rise (CLK=0 Q=0) | 1.1787 | 1.4204 | 1.1783 | 1.1094 | 19.736 | 19.946 | pass |
| sg13g2_dfrbp_2 | D | fall (CLK=1 Q=1) | 1.2547 | 1.6863 | 1.2549 | 1.0688 | 18.224 | 18.685 | pass |
| sg13g2_dfrbp_2 | RESET_B | rise (CLK=0 D=1 Q=0) | 3.9287 | 5.2655 | 3.9300 | 3.4392 | 26.671 | 28.099 | fail |
| sg13g2_dfrbp_2 | RESET_B | fall (CLK=1 D=1 Q=0) | 3.7230 | 5.1253 | 3.7238 | 3.6970 | 24.538 | 24.598 | pass |
| sg13g2_dlhq_1 | D | rise (GATE=0 Q=0) | 2.1192 | 2.3119 | 2.1194 | 1.8915 | 22.094 | 22.774 | pass |
| sg13g2_dlhq_1 | D | fall (GATE=0 Q=1) | 2.0687 | 2.2534 | 2.0687 | 1.8357 | 20.109 | 20.673 | pass |
| sg13g2_dlhq_1 | GATE | rise (D=0 Q=1) | 2.4398 | 2.5811 | 2.4401 | 2.1437 | 22.847 | 23.728 | pass |
| sg13g2_dlhq_1 | GATE | fall (D=0 Q=0) | 2.3560 | 1.6878 | 2.3562 | 2.1949 | 20.977 | 21.365 | pass |
| sg13g2_dllrq_1 | D | rise (GATE_N=1 Q=0) | 2.1258 | 2.2574 | 2.1263 | 1.8852 | 22.075 | 22.794 | pass |
| sg13g2_dllrq_1 | D | fall (GATE_N=1 Q=1) | 2.0721 | 1.8197 | 2.0723 | 1.8332 | 20.103 | 20.681 | pass |
| sg13g2_dllrq_1 | GATE_N | rise (D=1 Q=0) | 2.4494 | 2.5669 | 2.4497 | 2.1378 | 22.829 | 23.756 | pass |
| sg13g2_dllrq_1 | GATE_N | fall (D=1 Q=0) | 2.3612 | 1.9733 | 2.3616 | 2.1894 | 20.964 | 21.377 | pass |
| sg13g2_dllrq_1 | RESET_B | rise (D=1 GATE_N=0 Q=0) | 2.7641 | 3.1003 | 2.7642 | 2.3893 | 23.577 | 24.687 | pass |
| sg13g2_dllrq_1 | RESET_B | fall (D=0 GATE_N=0 Q=0) | 2.5589 | 2.8695 | 2.5589 | 2.4905 | 21.686 | 21.850 | pass |
| sg13g2_sdfbbp_1 | CLK | rise (D=0 SCD=0 SCE=0 Q=0) | 2.8113 | 3.0629 | 2.8118 | 2.5849 | 24.159 | 24.827 | pass |
| sg13g2_sdfbbp_1 | CLK | fall (D=1 SCD=0 SCE=1 Q=1) | 2.7389 | 2.9689 | 2.7392 | 2.5014 | 21.713 | 22.279 | pass |
| sg13g2_sdfbbp_1 | D | rise (CLK=0 SCD=1 SCE=0 Q=1) | 1.4580 | 2.0085 | 1.4580 | 1.3710 | 20.528 | 20.791 | pass |
| sg13g2_sdfbbp_1 | D | fall (CLK=0 SCD=0 SCE=0 Q=0) | 1.3938 | 1.9481 | 1.3939 | 1.3097 | 18.821 | 19.028 | pass |
| sg13g2_sdfbbp_1 | RESET_B | rise (CLK=0 D=0 SCD=1 SCE=1 Q=0) | 1.5718 | 1.7391 | 1.5723 | 1.4842 | 20.870 | 21.134 | pass |
| sg13g2_sdfbbp_1 | RESET_B | fall (CLK=1 D=1 SCD=1 SCE=1 Q=0) | 1.5382 | 1.7391 | 1.5385 | 1.4354 | 19.131 | 19.383 | pass |
| sg13g2_sdfbbp_1 | SCD | rise (CLK=0 D=0 SCE=1 Q=1) | 1.6821 | 1.9964 | 1.6827 | 1.4537 | 20.779 | 21.466 | pass |
| sg13g2_sdfbbp_1 | SCD | fall (CLK=0 D=1 SCE=1 Q=1) | 1.6403 | 1.9572 | 1.6402 | 1.4009 | 19.046 | 19.633 | pass |
| sg13g2_sdfbbp_1 | SCE | rise (CLK=0 D=1 SCD=1 Q=0) | 3.1610 | 3.9148 | 3.1605 | 2.9494 | 25.234 | 25.856 | pass |
| sg13g2_sdfbbp_1 | SCE | fall (CLK=0 D=0 SCD=1 Q=0) | 3.2359 | 3.1698 | 3.2353 | 2.7729 | 22.361 | 23.455 | pass |
| sg13g2_sdfbbp_1 | SET_B | rise (CLK=0 D=0 SCD=0 SCE=0 Q=0) | 4.8063 | 5.2463 | 4.8070 | 4.4719 | 29.676 | 30.641 | pass |
| sg13g2_sdfbbp_1 | SET_B | fall (CLK=1 D=0 SCD=1 SCE=1 Q=1) | 4.6226 | 5.2463 | 4.6224 | 4.5282 | 26.469 | 26.686 | pass |

## Misses

- sg13g2_dfrbp_1 RESET_B rise (CLK=0 D=1 Q=0): driver delay 28.099 ps with the written capacitor against 26.671 ps with the real pin, 1.429 ps where 1.334 ps is allowed
- sg13g2_dfrbp_2 RESET_B rise (CLK=0 D=1 Q=0): driver delay 28.099 ps with the written capacitor against 26.671 ps with the real pin, 1.428 ps where 1.334 ps is allowed
