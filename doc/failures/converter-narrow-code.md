# Converter: code 12 narrow at fast and cold from coupling between section tops

The adc bench converts 16 inputs at code centres and read every code within 1 LSB at each corner, and the model, which knew each section by a coarse and a fine weight alone, gave a DNL of at most 0.108 LSB. Neither could see a narrow code. A staircase of held inputs 0.2 LSB apart over codes 10 to 21, converted on transistors with the extracted array at ff, 1.98 V, -40 C (`signoff sim signoff/sar8.toml staircase --corner ff_cold` on commit 15e691f), gave code 12 a width of 0.2 LSB and code 13 a width of 1.4 LSB, a DNL of 0.80 LSB against the 0.5 LSB limit.
The drawn array coupled the top nets of different sections by up to 39.9 fF (tn0 to tn1, and the same for sections 8 and 9), against 57 to 68 fF of MIM in those sections, and by 3 to 9 fF between other neighbours, unequal between the P and N sides. In the fine phase a section that joins the comparator node moves the levels of the sections that are still isolated through this coupling, so the joined level misses the bisection threshold. The model on the whole extracted capacitance matrix (block runs at each corner) gave 45.9 dB SNDR at ff_cold and 45.6 dB at ff_hot against the 46 dB limit, and a DNL of 0.43 LSB. The same parameter files with the couplings between tops set to zero gave 48.3 dB and 48.0 dB.
The layout now runs a vss line between the top wiring of every two sections (`doc/attempts.md`, section 10). No two sections couple by more than 0.87 fF at tt, and the worst differential coupling and common-mode imbalance between two sections read 0.81 fF and 0.64 fF, against 75.3 fF and 6.7 fF before. The shields lower the coarse attenuation a_c from 0.571 to 0.418 and add 0.5 fF to the fine node.
On the shielded array the staircase at ff_cold gives a DNL of 0.40 LSB, with code 12 0.6 LSB wide (commit aace373), and a run of the same bench at ff_hot outside CI gives the same, and the model on the matrix gives 47.7 dB to 48.4 dB and at most 0.14 LSB of DNL over the five corners. The transistor transitions of the staircase still sit 0.14 to 0.43 LSB above the model's edges at ff_cold (read from the model's parameter file of the same commit at trim code 16), the most at the transition into code 12 and the least at the one into 13, so code 12 remains the narrowest code. That part is not in the model. At ff_hot the same kind of shift was traced to the gate lines of the section switches, which move the levels held by the N tops when the switches open in cycle 7 (`split-array-gate-feedthrough.md`). The tops were not written at ff_cold, so the share of that shift there is not known.
