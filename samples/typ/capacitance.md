# Pin capacitance check at typ

Every input pin is measured at the capacitance point of bench/sweeps.toml (template slew index 0, load index 1). The second deck integrates the charge drawn through the pin while the input ramps, per edge, and the written value must lie within 1 % of it. A kit sg13g2_inv_1 then drives the pin and, in a second run, a capacitor of the written value. The two 50 % delays must agree within 5 % or 1 ps, whichever is larger. The delay-equivalent capacitance gives the driver the same delay as the pin. A flip-flop pin is measured from every level of the other inputs and both stored states, each set by events inside the transient; its edge names the state of the second deck's largest value, where the driver runs too. Capacitances are in fF and delays in ps.

| cell | pin | edge | written | kit | second deck | delay-equivalent | driver delay, pin | driver delay, written | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | rise (D=0 Q=1) | 2.8081 | 2.9700 | 2.8082 | 2.5871 | 24.165 | 24.817 | pass |
| sg13g2_dfrbp_1 | CLK | fall (D=0 Q=0) | 2.7316 | 2.5358 | 2.7322 | 2.5077 | 21.729 | 22.262 | pass |
| sg13g2_dfrbp_1 | D | rise (CLK=0 Q=0) | 1.1785 | 1.4166 | 1.1783 | 1.1092 | 19.736 | 19.946 | pass |
| sg13g2_dfrbp_1 | D | fall (CLK=1 Q=1) | 1.2548 | 1.6825 | 1.2549 | 1.0688 | 18.224 | 18.685 | pass |
| sg13g2_dfrbp_1 | RESET_B | rise (CLK=1 D=0 Q=1) | 3.9397 | 5.2146 | 3.9397 | 3.4631 | 26.740 | 28.131 | fail |
| sg13g2_dfrbp_1 | RESET_B | fall (CLK=1 D=1 Q=0) | 3.7230 | 5.0747 | 3.7238 | 3.6970 | 24.537 | 24.598 | pass |
| sg13g2_dfrbp_2 | CLK | rise (D=0 Q=1) | 2.8078 | 2.9800 | 2.8078 | 2.5874 | 24.165 | 24.816 | pass |
| sg13g2_dfrbp_2 | CLK | fall (D=0 Q=0) | 2.7312 | 2.5446 | 2.7318 | 2.5080 | 21.729 | 22.261 | pass |
| sg13g2_dfrbp_2 | D | rise (CLK=0 Q=0) | 1.1787 | 1.4204 | 1.1783 | 1.1094 | 19.736 | 19.946 | pass |
| sg13g2_dfrbp_2 | D | fall (CLK=1 Q=1) | 1.2547 | 1.6863 | 1.2549 | 1.0688 | 18.224 | 18.685 | pass |
| sg13g2_dfrbp_2 | RESET_B | rise (CLK=1 D=0 Q=1) | 3.9396 | 5.2655 | 3.9396 | 3.4630 | 26.740 | 28.131 | fail |
| sg13g2_dfrbp_2 | RESET_B | fall (CLK=1 D=1 Q=0) | 3.7230 | 5.1253 | 3.7238 | 3.6970 | 24.538 | 24.598 | pass |

## Misses

- sg13g2_dfrbp_1 RESET_B rise (CLK=1 D=0 Q=1): driver delay 28.131 ps with the written capacitor against 26.740 ps with the real pin, 1.391 ps where 1.337 ps is allowed
- sg13g2_dfrbp_2 RESET_B rise (CLK=1 D=0 Q=1): driver delay 28.131 ps with the written capacitor against 26.740 ps with the real pin, 1.391 ps where 1.337 ps is allowed
