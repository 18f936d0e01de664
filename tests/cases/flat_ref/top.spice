* test input for layout/flat_ref.py: a two-instance top written for this test
.subckt kuscap_core A B VSS
xu A M VSS leaf_a
xv M B VSS leaf_b
.ends kuscap_core
