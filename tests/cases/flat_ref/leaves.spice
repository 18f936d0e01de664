* test input for layout/flat_ref.py: two leaves written for this test, one with an
* inner net, one with a continuation line and a wire load to leave out
.subckt leaf_a IN OUT VSS
XM1 OUT Inner VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
XR1 IN Inner VSS rhigh w=0.5e-6 l=10e-6 m=1 b=0
.ends
.subckt leaf_b P Q VSS
XC1 P Q cap_cmim w=10e-6
+ l=10e-6 m=1
XW1 P VSS cparasitic c=1f
.ends
