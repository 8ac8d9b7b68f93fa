# Pin capacitance check at typ_stress

Every input pin is measured at the capacitance point of bench/sweeps.toml (template slew index 0, load index 1). The second deck integrates the charge drawn through the pin while the input ramps, per edge, and the written value must lie within 1 % of it. A kit sg13g2_inv_1 then drives the pin and, in a second run, a capacitor of the written value. The two 50 % delays must agree within 5 % or 1 ps, whichever is larger. The delay-equivalent capacitance gives the driver the same delay as the pin. A flip-flop pin is measured from every level of the other inputs and both stored states, each set by events inside the transient; its edge names the state of the second deck's largest value, where the driver runs too. Capacitances are in fF and delays in ps.

| cell | pin | edge | written | kit | second deck | delay-equivalent | driver delay, pin | driver delay, written | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | rise (D=0 Q=1) | 2.7863 | 2.9700 | 2.7864 | 2.5765 | 24.133 | 24.753 | pass |
| sg13g2_dfrbp_1 | CLK | fall (D=0 Q=0) | 2.6874 | 2.5358 | 2.6880 | 2.4855 | 21.674 | 22.157 | pass |
| sg13g2_dfrbp_1 | D | rise (CLK=0 Q=0) | 1.1718 | 1.4166 | 1.1716 | 1.1045 | 19.722 | 19.925 | pass |
| sg13g2_dfrbp_1 | D | fall (CLK=0 Q=0) | 1.2332 | 1.6825 | 1.2331 | 1.1349 | 18.388 | 18.632 | pass |
| sg13g2_dfrbp_1 | RESET_B | rise (CLK=0 D=1 Q=0) | 3.9071 | 5.2146 | 3.9084 | 3.4299 | 26.644 | 28.037 | fail |
| sg13g2_dfrbp_1 | RESET_B | fall (CLK=1 D=0 Q=0) | 3.6974 | 5.0747 | 3.6982 | 3.7086 | 24.563 | 24.538 | pass |
| sg13g2_dfrbp_2 | CLK | rise (D=0 Q=1) | 2.7859 | 2.9800 | 2.7860 | 2.5769 | 24.133 | 24.752 | pass |
| sg13g2_dfrbp_2 | CLK | fall (D=0 Q=0) | 2.6870 | 2.5446 | 2.6876 | 2.4852 | 21.675 | 22.156 | pass |
| sg13g2_dfrbp_2 | D | rise (CLK=0 Q=0) | 1.1719 | 1.4204 | 1.1715 | 1.1045 | 19.722 | 19.926 | pass |
| sg13g2_dfrbp_2 | D | fall (CLK=0 Q=0) | 1.2332 | 1.6863 | 1.2331 | 1.1349 | 18.388 | 18.632 | pass |
| sg13g2_dfrbp_2 | RESET_B | rise (CLK=0 D=1 Q=0) | 3.9071 | 5.2655 | 3.9084 | 3.4298 | 26.644 | 28.036 | fail |
| sg13g2_dfrbp_2 | RESET_B | fall (CLK=1 D=0 Q=0) | 3.6974 | 5.1253 | 3.6982 | 3.7086 | 24.563 | 24.538 | pass |
| sg13g2_dlhq_1 | D | rise (GATE=0 Q=0) | 2.1019 | 2.3119 | 2.1020 | 1.8816 | 22.064 | 22.722 | pass |
| sg13g2_dlhq_1 | D | fall (GATE=0 Q=1) | 2.0269 | 2.2534 | 2.0270 | 1.8194 | 20.069 | 20.572 | pass |
| sg13g2_dlhq_1 | GATE | rise (D=0 Q=1) | 2.4232 | 2.5811 | 2.4235 | 2.1350 | 22.821 | 23.679 | pass |
| sg13g2_dlhq_1 | GATE | fall (D=0 Q=0) | 2.3190 | 1.6878 | 2.3192 | 2.1779 | 20.937 | 21.276 | pass |

## Misses

- sg13g2_dfrbp_1 RESET_B rise (CLK=0 D=1 Q=0): driver delay 28.037 ps with the written capacitor against 26.644 ps with the real pin, 1.393 ps where 1.332 ps is allowed
- sg13g2_dfrbp_2 RESET_B rise (CLK=0 D=1 Q=0): driver delay 28.036 ps with the written capacitor against 26.644 ps with the real pin, 1.392 ps where 1.332 ps is allowed
