# split_array: fine weights of the first drawn array spread by 26 %

The first extracted array read a section_ratio of 26.2 % at tt, almost all of it in the fine weights, while the coarse weights were within 0.17 %.
Every section carried about the same fixed load besides its MIM units (its own lane along the switch row, the drop to it and the junction of its switch), so the 1-unit sections were heavy against the 4-unit ones. The checkered 1-unit units also had the longest lanes, the N top lines coupled to the gate lines of the P band on one side only, and the east half was not a mirror image of the west half.
The lanes were ordered by section size, the 1-unit block was placed at the centre next to the switch row, the east half was drawn as a mirror of the west half, and met4 vss shields were put between the top lines and every switching line. The remaining spread is taken up by a trim on each section's lane, calibrated once on the extracted netlist and held in a table in the layout script. Wide vss shields in the row gaps brought the coarse weights from 0.17 % to 0.09 %.
The extracted array now reads 0.087 % at tt, 0.073 % at ss_cold and 0.103 % at ff_hot against the 0.15 % row.
