* two of the three coils of the generator
.subckt hopgen vdd vss
xcoil1 tank1_p tank1_n vdd coil l=2.64n f0=3.432g q=10
xcoil2 tank2_p tank2_n vdd coil l=1.996n f0=3.96g q=10
.ends hopgen
