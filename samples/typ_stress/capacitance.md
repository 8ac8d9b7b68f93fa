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
| sg13g2_dllrq_1 | D | rise (GATE_N=1 Q=0) | 2.1081 | 2.2574 | 2.1087 | 1.8747 | 22.043 | 22.741 | pass |
| sg13g2_dllrq_1 | D | fall (GATE_N=1 Q=1) | 2.0294 | 1.8197 | 2.0296 | 1.8168 | 20.063 | 20.578 | pass |
| sg13g2_dllrq_1 | GATE_N | rise (D=1 Q=0) | 2.4326 | 2.5669 | 2.4329 | 2.1285 | 22.802 | 23.706 | pass |
| sg13g2_dllrq_1 | GATE_N | fall (D=1 Q=0) | 2.3224 | 1.9733 | 2.3227 | 2.1722 | 20.924 | 21.284 | pass |
| sg13g2_dllrq_1 | RESET_B | rise (D=1 GATE_N=0 Q=0) | 2.7462 | 3.1003 | 2.7463 | 2.3826 | 23.557 | 24.634 | pass |
| sg13g2_dllrq_1 | RESET_B | fall (D=0 GATE_N=0 Q=0) | 2.5402 | 2.8695 | 2.5403 | 2.4631 | 21.621 | 21.806 | pass |
| sg13g2_sdfbbp_1 | CLK | rise (D=0 SCD=0 SCE=0 Q=0) | 2.7894 | 3.0629 | 2.7900 | 2.5737 | 24.126 | 24.762 | pass |
| sg13g2_sdfbbp_1 | CLK | fall (D=1 SCD=0 SCE=1 Q=1) | 2.6926 | 2.9689 | 2.6928 | 2.4788 | 21.659 | 22.169 | pass |
| sg13g2_sdfbbp_1 | D | rise (CLK=0 SCD=1 SCE=0 Q=1) | 1.4472 | 2.0085 | 1.4472 | 1.3664 | 20.515 | 20.759 | pass |
| sg13g2_sdfbbp_1 | D | fall (CLK=0 SCD=1 SCE=0 Q=0) | 1.3850 | 1.9481 | 1.3851 | 1.3011 | 18.800 | 19.007 | pass |
| sg13g2_sdfbbp_1 | RESET_B | rise (CLK=0 D=0 SCD=1 SCE=1 Q=0) | 1.5601 | 1.7391 | 1.5607 | 1.4797 | 20.857 | 21.099 | pass |
| sg13g2_sdfbbp_1 | RESET_B | fall (CLK=1 D=1 SCD=1 SCE=1 Q=0) | 1.5181 | 1.7391 | 1.5184 | 1.4240 | 19.103 | 19.334 | pass |
| sg13g2_sdfbbp_1 | SCD | rise (CLK=0 D=0 SCE=1 Q=1) | 1.6708 | 1.9964 | 1.6714 | 1.4484 | 20.762 | 21.432 | pass |
| sg13g2_sdfbbp_1 | SCD | fall (CLK=0 D=1 SCE=1 Q=1) | 1.6036 | 1.9572 | 1.6033 | 1.3894 | 19.018 | 19.543 | pass |
| sg13g2_sdfbbp_1 | SCE | rise (CLK=0 D=1 SCD=1 Q=0) | 3.1332 | 3.9148 | 3.1327 | 2.9281 | 25.172 | 25.774 | pass |
| sg13g2_sdfbbp_1 | SCE | fall (CLK=0 D=0 SCD=1 Q=1) | 3.1597 | 3.1698 | 3.1591 | 2.7461 | 22.296 | 23.276 | pass |
| sg13g2_sdfbbp_1 | SET_B | rise (CLK=0 D=0 SCD=0 SCE=1 Q=0) | 4.7737 | 5.2463 | 4.7744 | 4.4602 | 29.640 | 30.547 | pass |
| sg13g2_sdfbbp_1 | SET_B | fall (CLK=1 D=1 SCD=1 SCE=1 Q=1) | 4.5885 | 5.2463 | 4.5882 | 4.4779 | 26.351 | 26.607 | pass |

## Misses

- sg13g2_dfrbp_1 RESET_B rise (CLK=0 D=1 Q=0): driver delay 28.037 ps with the written capacitor against 26.644 ps with the real pin, 1.393 ps where 1.332 ps is allowed
- sg13g2_dfrbp_2 RESET_B rise (CLK=0 D=1 Q=0): driver delay 28.036 ps with the written capacitor against 26.644 ps with the real pin, 1.392 ps where 1.332 ps is allowed
