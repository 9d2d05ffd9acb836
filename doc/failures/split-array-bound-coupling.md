# split_array: coupling between SCA1 and SCA2 unbalances the bound step

The bound step moves bus Y with SCA2 alone while bus X floats, so the fixed capacitance of Y must be half that of the coarse-phase node. On the drawn array of section 5 of doc/attempts.md the fine_node bench read a bound imbalance of 79.9 fF at tt and 81.3 fF at ss_cold.
The extracted top wiring of SCA1 coupled 90.0 fF to that of SCA2 on the P side and 79.0 fF on the N side. Most of it lay where the lanes of the two arrays alternated (94 fF), in the trim rows (28 fF), between channel tracks in and under the array (39 fF), and where tracks crossed the lanes of the other array (16 fF).
Both arrays have units in every column, so grouping the lanes by array still leaves the tracks of one array crossing the lanes of the other. The array was redrawn as two mirrored halves. Under each half an upper band holds the lanes of the other array's units in that half and a lower band the lanes of the half's own array, whose tracks cross the upper band on metal1 under a vss plate. The two arrays swap halves in one crossing at the axis, SCA1 on metal4 over a metal3 plate and SCA2 on metal1 under a metal2 plate, and a vss line separates the track groups of the two arrays in every channel.
The coupling between the arrays is now 1.7 fF, and the bound imbalance 3.62 fF at tt and 3.80 fF at ss_cold. Removing the remaining coupling in a scratch deck brings it to 2.87 fF, most of which comes from the replica, which adds 8.35 fF to bus Y in the bound state against the 4.59 fF that the comparator adds to bus X. The plate and the crossing lowered a_c from 0.626 to 0.571. With vss lines between the top wiring of all sections (`doc/attempts.md`, section 10) the arrays couple by 0.4 fF, and the bound imbalance reads 2.47 fF at tt and 2.67 fF at ss_cold. The row stays unmet.
