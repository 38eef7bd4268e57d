.subckt subadc INP INN VREFP VREFN CLK P1 P2 P3 P4 P5 P6 P7 N1 N2 N3 N4 N5 N6 N7 VDD VSS

xladder VREFP VREFN t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 VSS ladder

* positive thresholds, (2i-1)*VR/16
xp1 INP INN t17 t15 CLK P1 pb1 VDD VSS comparator
xp2 INP INN t19 t13 CLK P2 pb2 VDD VSS comparator
xp3 INP INN t21 t11 CLK P3 pb3 VDD VSS comparator
xp4 INP INN t23 t9 CLK P4 pb4 VDD VSS comparator
xp5 INP INN t25 t7 CLK P5 pb5 VDD VSS comparator
xp6 INP INN t27 t5 CLK P6 pb6 VDD VSS comparator
xp7 INP INN t29 t3 CLK P7 pb7 VDD VSS comparator

* negative thresholds
xn1 INP INN t15 t17 CLK N1 nb1 VDD VSS comparator
xn2 INP INN t13 t19 CLK N2 nb2 VDD VSS comparator
xn3 INP INN t11 t21 CLK N3 nb3 VDD VSS comparator
xn4 INP INN t9 t23 CLK N4 nb4 VDD VSS comparator
xn5 INP INN t7 t25 CLK N5 nb5 VDD VSS comparator
xn6 INP INN t5 t27 CLK N6 nb6 VDD VSS comparator
xn7 INP INN t3 t29 CLK N7 nb7 VDD VSS comparator
.ends
