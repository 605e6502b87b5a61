* Centre-tapped tank coil
* Lumped model of the off-core coil: two uncoupled 1 nH halves from each tank node to the centre tap.
* The series resistance gives Q = 10 at 2.5 GHz and 27 C and rises 0.3 %/C (tnom 27 C).
.subckt coil P N CT
LP P RP 1n
RP RP CT 1.571 tc1=3e-3
LN N RN 1n
RN RN CT 1.571 tc1=3e-3
.ends coil
