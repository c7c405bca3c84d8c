Written by `zephrc verify arcs --flavours R,L,SL -j 6 --report reports/arcs_tt_25c.md` on commit 94ebf11. Each arc's model was solved at input slews of 5, 20, 80, 240 ps and loads of 0.72, 2.88, 11.52, 46.08 fF and compared with an ngspice transient of the kit netlist at tt_25c. This line was rewritten later in the current form of the slew and load lists, and the table below is from the run on commit 94ebf11.

| cell | pin | side state | output | internal node | worst at slew (ps) / load (fF) | delay error (ps) | slew error (ps) | delay errors over all points (ps) | share of bound |
|---|---|---|---|---|---|---|---|---|---|
| INVx3_ASAP7_75t_R | A | - | fall | - | 5 / 0.72 | +0.00 | -0.18 | -0.03 to +0.03 | 0.09 |
| INVx3_ASAP7_75t_R | A | - | rise | - | 5 / 0.72 | -0.00 | -0.15 | -0.02 to +0.03 | 0.08 |
| BUFx4f_ASAP7_75t_R | A | - | rise | N_M0_d | 240 / 0.72 | +0.03 | +0.30 | +0.02 to +0.15 | 0.15 |
| BUFx4f_ASAP7_75t_R | A | - | fall | N_M0_d | 240 / 0.72 | +0.16 | +0.29 | +0.05 to +0.17 | 0.14 |
| NAND2xp5_ASAP7_75t_R | A | B | fall | - | 240 / 0.72 | -0.43 | +1.24 | -0.68 to -0.17 | 0.59 |
| NAND2xp5_ASAP7_75t_R | A | B | rise | - | 240 / 0.72 | +0.05 | +0.26 | -0.06 to +0.09 | 0.10 |
| NAND2xp5_ASAP7_75t_R | B | A | fall | - | 240 / 0.72 | -0.02 | +0.11 | -0.08 to +0.02 | 0.04 |
| NAND2xp5_ASAP7_75t_R | B | A | rise | - | 240 / 0.72 | +0.01 | +0.06 | -0.04 to +0.04 | 0.02 |
| AOI21xp5_ASAP7_75t_R | A1 | A2 & !B | fall | - | 80 / 0.72 | +0.13 | +0.16 | -0.08 to +0.13 | 0.08 |
| AOI21xp5_ASAP7_75t_R | A1 | A2 & !B | rise | - | 80 / 0.72 | -0.51 | +0.80 | -0.51 to +0.02 | 0.40 |
| AOI21xp5_ASAP7_75t_R | A2 | A1 & !B | fall | - | 80 / 0.72 | -0.23 | +0.69 | -0.25 to -0.04 | 0.35 |
| AOI21xp5_ASAP7_75t_R | A2 | A1 & !B | rise | - | 80 / 0.72 | -0.49 | +0.86 | -0.49 to -0.00 | 0.43 |
| AOI21xp5_ASAP7_75t_R | B | !A1 & !A2 | fall | - | 240 / 0.72 | -0.01 | +0.07 | -0.05 to +0.03 | 0.03 |
| AOI21xp5_ASAP7_75t_R | B | !A1 & !A2 | rise | - | 240 / 0.72 | -0.01 | +0.10 | -0.06 to +0.03 | 0.04 |
| AOI21xp5_ASAP7_75t_R | B | !A1 & A2 | fall | - | 240 / 0.72 | -0.01 | +0.07 | -0.04 to +0.04 | 0.03 |
| AOI21xp5_ASAP7_75t_R | B | !A1 & A2 | rise | - | 240 / 0.72 | -0.01 | +0.15 | -0.05 to +0.02 | 0.05 |
| AOI21xp5_ASAP7_75t_R | B | A1 & !A2 | fall | - | 240 / 0.72 | -0.15 | -0.36 | -0.26 to +0.18 | 0.15 |
| AOI21xp5_ASAP7_75t_R | B | A1 & !A2 | rise | - | 240 / 0.72 | +0.04 | +0.28 | -0.06 to +0.08 | 0.10 |
| XOR2xp5_ASAP7_75t_R | A | !B | rise | N_M0_d | 240 / 0.72 | -0.02 | +0.23 | -0.02 to +0.22 | 0.12 |
| XOR2xp5_ASAP7_75t_R | A | !B | fall | N_M0_d | 80 / 0.72 | -0.67 | +0.08 | -0.68 to -0.02 | 0.34 |
| XOR2xp5_ASAP7_75t_R | A | B | fall | N_M0_d | 240 / 0.72 | -0.43 | +1.12 | -0.48 to -0.02 | 0.49 |
| XOR2xp5_ASAP7_75t_R | A | B | rise | N_M0_d | 80 / 0.72 | -0.60 | +1.21 | -0.60 to +0.04 | 0.61 |
| XOR2xp5_ASAP7_75t_R | B | !A | rise | N_M0_d | 240 / 0.72 | +0.17 | +0.24 | +0.01 to +0.25 | 0.12 |
| XOR2xp5_ASAP7_75t_R | B | !A | fall | N_M0_d | 240 / 0.72 | +0.23 | +0.32 | +0.05 to +0.29 | 0.16 |
| XOR2xp5_ASAP7_75t_R | B | A | fall | N_M0_d | 240 / 0.72 | -0.24 | +0.79 | -0.24 to +0.09 | 0.30 |
| XOR2xp5_ASAP7_75t_R | B | A | rise | N_M0_d | 80 / 0.72 | -0.58 | +0.98 | -0.58 to -0.08 | 0.49 |
| MAJIxp5_ASAP7_75t_R | A | !B & C | fall | - | 240 / 0.72 | +0.14 | +0.34 | -0.04 to +0.20 | 0.14 |
| MAJIxp5_ASAP7_75t_R | A | !B & C | rise | - | 20 / 0.72 | +0.38 | -0.54 | -0.40 to +0.41 | 0.27 |
| MAJIxp5_ASAP7_75t_R | A | B & !C | fall | - | 240 / 0.72 | +0.04 | -0.58 | -0.31 to +0.34 | 0.22 |
| MAJIxp5_ASAP7_75t_R | A | B & !C | rise | - | 240 / 0.72 | +0.07 | +0.37 | -0.05 to +0.15 | 0.13 |
| MAJIxp5_ASAP7_75t_R | B | !A & C | fall | N_M5_d | 240 / 0.72 | +0.28 | +0.63 | -0.07 to +0.28 | 0.25 |
| MAJIxp5_ASAP7_75t_R | B | !A & C | rise | N_M5_d | 5 / 0.72 | +0.71 | +0.22 | +0.18 to +0.79 | 0.36 |
| MAJIxp5_ASAP7_75t_R | B | A & !C | fall | N_M0_d | 5 / 0.72 | +0.49 | +0.15 | -0.05 to +0.79 | 0.24 |
| MAJIxp5_ASAP7_75t_R | B | A & !C | rise | N_M0_d | 240 / 0.72 | +0.30 | +0.56 | -0.04 to +0.30 | 0.19 |
| MAJIxp5_ASAP7_75t_R | C | !A & B | fall | N_M5_d | 240 / 0.72 | -0.59 | +1.55 | -0.67 to -0.14 | 0.68 |
| MAJIxp5_ASAP7_75t_R | C | !A & B | rise | N_M5_d | 240 / 0.72 | -0.27 | +0.69 | -0.27 to +0.31 | 0.27 |
| MAJIxp5_ASAP7_75t_R | C | A & !B | fall | N_M0_d | 240 / 0.72 | -0.28 | +0.55 | -0.28 to +0.45 | 0.26 |
| MAJIxp5_ASAP7_75t_R | C | A & !B | rise | N_M0_d | 80 / 0.72 | -0.70 | +1.13 | -0.70 to +0.11 | 0.57 |
| INVx3_ASAP7_75t_L | A | - | fall | - | 5 / 0.72 | +0.00 | -0.23 | -0.02 to +0.03 | 0.12 |
| INVx3_ASAP7_75t_L | A | - | rise | - | 5 / 0.72 | -0.01 | -0.19 | -0.01 to +0.03 | 0.09 |
| BUFx4f_ASAP7_75t_L | A | - | rise | N_M0_d | 240 / 0.72 | +0.02 | +0.30 | -0.01 to +0.08 | 0.15 |
| BUFx4f_ASAP7_75t_L | A | - | fall | N_M0_d | 240 / 2.88 | +0.12 | +0.20 | +0.00 to +0.13 | 0.10 |
| NAND2xp5_ASAP7_75t_L | A | B | fall | - | 80 / 0.72 | -0.17 | +0.49 | -0.28 to +0.03 | 0.24 |
| NAND2xp5_ASAP7_75t_L | A | B | rise | - | 80 / 0.72 | +0.03 | +0.22 | -0.03 to +0.06 | 0.11 |
| NAND2xp5_ASAP7_75t_L | B | A | fall | - | 240 / 0.72 | -0.02 | +0.11 | -0.03 to +0.02 | 0.05 |
| NAND2xp5_ASAP7_75t_L | B | A | rise | - | 240 / 0.72 | +0.02 | +0.07 | -0.02 to +0.02 | 0.03 |
| AOI21xp5_ASAP7_75t_L | A1 | A2 & !B | fall | - | 80 / 0.72 | +0.06 | +0.12 | -0.04 to +0.10 | 0.06 |
| AOI21xp5_ASAP7_75t_L | A1 | A2 & !B | rise | - | 20 / 0.72 | -0.27 | +0.12 | -0.27 to +0.05 | 0.14 |
| AOI21xp5_ASAP7_75t_L | A2 | A1 & !B | fall | - | 80 / 0.72 | -0.02 | +0.28 | -0.11 to +0.01 | 0.14 |
| AOI21xp5_ASAP7_75t_L | A2 | A1 & !B | rise | - | 80 / 0.72 | -0.05 | +0.30 | -0.25 to +0.02 | 0.15 |
| AOI21xp5_ASAP7_75t_L | B | !A1 & !A2 | fall | - | 240 / 0.72 | +0.01 | +0.08 | -0.03 to +0.02 | 0.03 |
| AOI21xp5_ASAP7_75t_L | B | !A1 & !A2 | rise | - | 240 / 0.72 | +0.01 | +0.08 | -0.03 to +0.02 | 0.03 |
| AOI21xp5_ASAP7_75t_L | B | !A1 & A2 | fall | - | 240 / 0.72 | -0.00 | +0.09 | -0.03 to +0.03 | 0.04 |
| AOI21xp5_ASAP7_75t_L | B | !A1 & A2 | rise | - | 240 / 0.72 | +0.01 | +0.09 | -0.03 to +0.02 | 0.04 |
| AOI21xp5_ASAP7_75t_L | B | A1 & !A2 | fall | - | 240 / 0.72 | -0.27 | -0.14 | -0.27 to +0.09 | 0.13 |
| AOI21xp5_ASAP7_75t_L | B | A1 & !A2 | rise | - | 240 / 0.72 | +0.03 | +0.36 | -0.03 to +0.06 | 0.13 |
| XOR2xp5_ASAP7_75t_L | A | !B | rise | N_M0_d | 240 / 0.72 | -0.07 | +0.18 | -0.08 to +0.17 | 0.09 |
| XOR2xp5_ASAP7_75t_L | A | !B | fall | N_M0_d | 20 / 2.88 | -0.38 | +0.02 | -0.38 to +0.20 | 0.19 |
| XOR2xp5_ASAP7_75t_L | A | B | fall | N_M0_d | 240 / 0.72 | -0.12 | +0.56 | -0.20 to -0.02 | 0.23 |
| XOR2xp5_ASAP7_75t_L | A | B | rise | N_M0_d | 240 / 0.72 | -0.04 | +0.74 | -0.29 to +0.03 | 0.28 |
| XOR2xp5_ASAP7_75t_L | B | !A | rise | N_M0_d | 240 / 0.72 | +0.12 | +0.20 | -0.02 to +0.18 | 0.10 |
| XOR2xp5_ASAP7_75t_L | B | !A | fall | N_M0_d | 240 / 0.72 | +0.18 | +0.35 | +0.02 to +0.25 | 0.17 |
| XOR2xp5_ASAP7_75t_L | B | A | fall | N_M0_d | 240 / 0.72 | -0.16 | +0.51 | -0.16 to +0.08 | 0.19 |
| XOR2xp5_ASAP7_75t_L | B | A | rise | N_M0_d | 240 / 0.72 | +0.01 | +0.78 | -0.34 to +0.01 | 0.31 |
| MAJIxp5_ASAP7_75t_L | A | !B & C | fall | - | 240 / 0.72 | +0.07 | +0.48 | -0.04 to +0.15 | 0.19 |
| MAJIxp5_ASAP7_75t_L | A | !B & C | rise | - | 240 / 0.72 | -0.33 | -0.27 | -0.33 to +0.30 | 0.17 |
| MAJIxp5_ASAP7_75t_L | A | B & !C | fall | - | 240 / 0.72 | -0.42 | -0.24 | -0.42 to +0.21 | 0.21 |
| MAJIxp5_ASAP7_75t_L | A | B & !C | rise | - | 240 / 0.72 | +0.07 | +0.57 | -0.02 to +0.11 | 0.21 |
| MAJIxp5_ASAP7_75t_L | B | !A & C | fall | N_M5_d | 240 / 0.72 | +0.32 | +0.95 | -0.03 to +0.32 | 0.36 |
| MAJIxp5_ASAP7_75t_L | B | !A & C | rise | N_M5_d | 5 / 0.72 | +0.61 | +0.18 | +0.27 to +0.78 | 0.30 |
| MAJIxp5_ASAP7_75t_L | B | A & !C | fall | N_M0_d | 240 / 0.72 | +0.03 | +0.66 | +0.03 to +0.74 | 0.28 |
| MAJIxp5_ASAP7_75t_L | B | A & !C | rise | N_M0_d | 240 / 0.72 | +0.48 | +1.12 | -0.03 to +0.48 | 0.40 |
| MAJIxp5_ASAP7_75t_L | C | !A & B | fall | N_M5_d | 80 / 0.72 | -0.21 | +0.59 | -0.25 to -0.08 | 0.29 |
| MAJIxp5_ASAP7_75t_L | C | !A & B | rise | N_M5_d | 240 / 0.72 | -0.13 | +0.71 | -0.13 to +0.33 | 0.27 |
| MAJIxp5_ASAP7_75t_L | C | A & !B | fall | N_M0_d | 240 / 0.72 | -0.17 | +0.57 | -0.17 to +0.37 | 0.23 |
| MAJIxp5_ASAP7_75t_L | C | A & !B | rise | N_M0_d | 240 / 0.72 | +0.03 | +0.83 | -0.35 to +0.03 | 0.31 |
| INVx3_ASAP7_75t_SL | A | - | fall | - | 20 / 0.72 | +0.03 | -0.16 | -0.02 to +0.03 | 0.08 |
| INVx3_ASAP7_75t_SL | A | - | rise | - | 5 / 0.72 | -0.01 | -0.16 | -0.02 to +0.02 | 0.08 |
| BUFx4f_ASAP7_75t_SL | A | - | rise | N_M0_d | 240 / 0.72 | -0.00 | +0.23 | -0.03 to +0.08 | 0.12 |
| BUFx4f_ASAP7_75t_SL | A | - | fall | N_M0_d | 240 / 2.88 | -0.01 | +0.20 | -0.01 to +0.09 | 0.10 |
| NAND2xp5_ASAP7_75t_SL | A | B | fall | - | 80 / 2.88 | -0.07 | +0.15 | -0.14 to +0.03 | 0.07 |
| NAND2xp5_ASAP7_75t_SL | A | B | rise | - | 20 / 2.88 | +0.02 | +0.08 | -0.04 to +0.04 | 0.04 |
| NAND2xp5_ASAP7_75t_SL | B | A | fall | - | 20 / 0.72 | +0.01 | -0.06 | -0.01 to +0.01 | 0.03 |
| NAND2xp5_ASAP7_75t_SL | B | A | rise | - | 240 / 2.88 | +0.00 | +0.11 | -0.03 to +0.02 | 0.03 |
| AOI21xp5_ASAP7_75t_SL | A1 | A2 & !B | fall | - | 80 / 2.88 | +0.02 | +0.12 | -0.03 to +0.07 | 0.05 |
| AOI21xp5_ASAP7_75t_SL | A1 | A2 & !B | rise | - | 5 / 0.72 | -0.15 | -0.03 | -0.15 to +0.07 | 0.07 |
| AOI21xp5_ASAP7_75t_SL | A2 | A1 & !B | fall | - | 80 / 2.88 | -0.02 | +0.22 | -0.05 to +0.02 | 0.10 |
| AOI21xp5_ASAP7_75t_SL | A2 | A1 & !B | rise | - | 20 / 0.72 | -0.10 | +0.12 | -0.10 to +0.06 | 0.06 |
| AOI21xp5_ASAP7_75t_SL | B | !A1 & !A2 | fall | - | 20 / 0.72 | +0.00 | -0.07 | -0.02 to +0.02 | 0.04 |
| AOI21xp5_ASAP7_75t_SL | B | !A1 & !A2 | rise | - | 20 / 0.72 | +0.01 | -0.07 | -0.02 to +0.02 | 0.03 |
| AOI21xp5_ASAP7_75t_SL | B | !A1 & A2 | fall | - | 20 / 0.72 | +0.00 | -0.07 | -0.02 to +0.02 | 0.04 |
| AOI21xp5_ASAP7_75t_SL | B | !A1 & A2 | rise | - | 240 / 0.72 | +0.01 | +0.08 | -0.01 to +0.02 | 0.03 |
| AOI21xp5_ASAP7_75t_SL | B | A1 & !A2 | fall | - | 80 / 0.72 | -0.06 | -0.23 | -0.19 to +0.05 | 0.11 |
| AOI21xp5_ASAP7_75t_SL | B | A1 & !A2 | rise | - | 240 / 0.72 | +0.02 | +0.25 | -0.02 to +0.04 | 0.08 |
| XOR2xp5_ASAP7_75t_SL | A | !B | rise | N_M0_d | 240 / 0.72 | -0.10 | +0.19 | -0.10 to +0.15 | 0.10 |
| XOR2xp5_ASAP7_75t_SL | A | !B | fall | N_M0_d | 5 / 0.72 | -0.22 | -0.06 | -0.22 to +0.19 | 0.11 |
| XOR2xp5_ASAP7_75t_SL | A | B | fall | N_M0_d | 240 / 0.72 | -0.10 | +0.66 | -0.12 to +0.03 | 0.20 |
| XOR2xp5_ASAP7_75t_SL | A | B | rise | N_M0_d | 240 / 0.72 | -0.07 | +0.70 | -0.15 to +0.07 | 0.20 |
| XOR2xp5_ASAP7_75t_SL | B | !A | rise | N_M0_d | 240 / 0.72 | +0.04 | +0.17 | -0.04 to +0.17 | 0.09 |
| XOR2xp5_ASAP7_75t_SL | B | !A | fall | N_M0_d | 240 / 0.72 | +0.04 | +0.34 | +0.04 to +0.17 | 0.17 |
| XOR2xp5_ASAP7_75t_SL | B | A | fall | N_M0_d | 240 / 0.72 | -0.18 | +0.42 | -0.18 to +0.09 | 0.12 |
| XOR2xp5_ASAP7_75t_SL | B | A | rise | N_M0_d | 240 / 0.72 | +0.03 | +0.76 | -0.30 to +0.03 | 0.23 |
| MAJIxp5_ASAP7_75t_SL | A | !B & C | fall | - | 240 / 0.72 | +0.06 | +0.37 | -0.01 to +0.12 | 0.12 |
| MAJIxp5_ASAP7_75t_SL | A | !B & C | rise | - | 80 / 0.72 | -0.06 | -0.32 | -0.24 to +0.16 | 0.16 |
| MAJIxp5_ASAP7_75t_SL | A | B & !C | fall | - | 240 / 0.72 | -0.33 | -0.32 | -0.33 to +0.10 | 0.16 |
| MAJIxp5_ASAP7_75t_SL | A | B & !C | rise | - | 80 / 0.72 | +0.07 | +0.21 | -0.02 to +0.10 | 0.10 |
| MAJIxp5_ASAP7_75t_SL | B | !A & C | fall | N_M5_d | 240 / 0.72 | +0.20 | +0.73 | -0.03 to +0.20 | 0.22 |
| MAJIxp5_ASAP7_75t_SL | B | !A & C | rise | N_M5_d | 20 / 0.72 | +0.49 | +0.13 | +0.26 to +0.64 | 0.24 |
| MAJIxp5_ASAP7_75t_SL | B | A & !C | fall | N_M0_d | 5 / 0.72 | +0.36 | +0.07 | +0.06 to +0.54 | 0.18 |
| MAJIxp5_ASAP7_75t_SL | B | A & !C | rise | N_M0_d | 240 / 0.72 | +0.24 | +0.93 | -0.06 to +0.24 | 0.28 |
| MAJIxp5_ASAP7_75t_SL | C | !A & B | fall | N_M5_d | 240 / 0.72 | -0.08 | +0.79 | -0.16 to -0.05 | 0.24 |
| MAJIxp5_ASAP7_75t_SL | C | !A & B | rise | N_M5_d | 240 / 0.72 | -0.17 | +0.68 | -0.17 to +0.28 | 0.19 |
| MAJIxp5_ASAP7_75t_SL | C | A & !B | fall | N_M0_d | 240 / 0.72 | -0.11 | +0.70 | -0.12 to +0.25 | 0.21 |
| MAJIxp5_ASAP7_75t_SL | C | A & !B | rise | N_M0_d | 240 / 0.72 | +0.01 | +0.87 | -0.17 to +0.02 | 0.24 |
