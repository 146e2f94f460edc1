* pair_balance_small, a hand-made netlist in the form that Magic extracts with wire resistance
.subckt pair_balance_small A B LOP LON
+ VSS
Rw0 A A__label0xn1 12.5
Rw1 A__label0xn1 A__label0xt2 40
Rw2 B B__label1xn1 12.5
Rw3 LOP LOP__label2xt0 25
Rw4 LON LON__label3xt0 25
Rw5 VSS VSS__label4xn0 3
Cw0 A__label0xn1 B__label1xn1 1e-15
Cw1 A__label0xt2 B 5e-16
Cw2 A__label0xn1 VSS 2e-15
Cw3 A__label0xt2 VSS__label4xn0 1e-15
Cw4 A 0 2.5e-16
Cw5 A__label0xn1 A__label0xt2 5e-15
Cw6 A LOP__label2xt0 3e-16
Cw7 B__label1xn1 VSS 3.15e-15
Cw8 B LON 3e-16
Cw9 LOP__label2xt0 LON 1.5e-15
Cw10 LOP VSS 4e-15
Cw11 LON__label3xt0 VSS__label4xn0 4e-15
Cw12 B__label1xn1 B 2e-15
.ends pair_balance_small
