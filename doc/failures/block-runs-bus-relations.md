# Bus capacitances from the bound-state relations

The first block run took cx as the bound-state reading of bus X less the fine weights of SCA1, and read -119.9 fF for side P at tt.
The fine weight of a section is its whole top node against AC ground with every other top line held, so it includes the coupling to the other top lines of its SCA, about 71 fF for SCA1 of side P.
Once the sections are joined that coupling lies inside the bus, and the sum of the fine weights exceeds the joined node by twice its amount.
Each bus is now read directly with every section open and S open (cx on X, cy on Y, crep as what the replica adds to Y), the fine total with S closed is checked against cx + cy, and the shortfall of the bound-state relations is printed.
