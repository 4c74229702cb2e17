*SPEF "IEEE 1481-1998"
*DESIGN "path_design"
*DATE "written by hand for jleak: one lumped capacitance per net at its driver, 5 ohm to each load pin"
*VENDOR "jleak"
*PROGRAM "jleak"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
q O

*D_NET n1 0.8
*CONN
*I ff1:QN O *D DFFHQNx1_ASAP7_75t_R
*I lat:D I *D DHLx1_ASAP7_75t_R
*CAP
1 ff1:QN 0.8
*RES
1 ff1:QN lat:D 5
*END

*D_NET n2 0.6
*CONN
*I lat:Q O *D DHLx1_ASAP7_75t_R
*I ff2:D I *D DFFHQNx1_ASAP7_75t_R
*CAP
1 lat:Q 0.6
*RES
1 lat:Q ff2:D 5
*END

*D_NET gclk 1.2
*CONN
*I icg:GCLK O *D ICGx1_ASAP7_75t_R
*I ff2:CLK I *D DFFHQNx1_ASAP7_75t_R
*CAP
1 icg:GCLK 1.2
*RES
1 icg:GCLK ff2:CLK 5
*END

*D_NET q 0.5
*CONN
*P q O
*I ff2:QN O *D DFFHQNx1_ASAP7_75t_R
*CAP
1 ff2:QN 0.5
*RES
1 ff2:QN q 5
*END
