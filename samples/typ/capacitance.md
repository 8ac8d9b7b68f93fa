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

## Misses

- sg13g2_dfrbp_1 RESET_B rise (CLK=0 D=1 Q=0): driver delay 28.099 ps with the written capacitor against 26.671 ps with the real pin, 1.429 ps where 1.334 ps is allowed
- sg13g2_dfrbp_2 RESET_B rise (CLK=0 D=1 Q=0): driver delay 28.099 ps with the written capacitor against 26.671 ps with the real pin, 1.428 ps where 1.334 ps is allowed
