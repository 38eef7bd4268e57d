.subckt flash INP INN VREFP VREFN CLK B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 VDD VSS

xladder VREFP VREFN t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 VSS ladder

* thresholds k*VR/8, k = -7..7
xb1 INP INN t2 t30 CLK B1 bb1 VDD VSS comparator
xb2 INP INN t4 t28 CLK B2 bb2 VDD VSS comparator
xb3 INP INN t6 t26 CLK B3 bb3 VDD VSS comparator
xb4 INP INN t8 t24 CLK B4 bb4 VDD VSS comparator
xb5 INP INN t10 t22 CLK B5 bb5 VDD VSS comparator
xb6 INP INN t12 t20 CLK B6 bb6 VDD VSS comparator
xb7 INP INN t14 t18 CLK B7 bb7 VDD VSS comparator
xb8 INP INN t16 t16 CLK B8 bb8 VDD VSS comparator
xb9 INP INN t18 t14 CLK B9 bb9 VDD VSS comparator
xb10 INP INN t20 t12 CLK B10 bb10 VDD VSS comparator
xb11 INP INN t22 t10 CLK B11 bb11 VDD VSS comparator
xb12 INP INN t24 t8 CLK B12 bb12 VDD VSS comparator
xb13 INP INN t26 t6 CLK B13 bb13 VDD VSS comparator
xb14 INP INN t28 t4 CLK B14 bb14 VDD VSS comparator
xb15 INP INN t30 t2 CLK B15 bb15 VDD VSS comparator
.ends
