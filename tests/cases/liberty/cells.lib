/* ===========================================================================
 * cells.lib  hand-written Liberty of an inverter, a C-element and a tap
 * ===========================================================================
 * Every delay table is 7 by 7 and holds its table point (4th slew, 4th load)
 * at values[3][3]. The header also exercises the reader: comments, backslash
 * continuations, quoted strings holding commas, colons and parentheses, both
 * forms of simple attribute and a complex attribute without its semicolon.
 */
library ("ipc12t_cases_tt_025C_1v80") {
    comment : "hand-written: (inv_1, c2_1, tap) for tests";
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "pf");
    define(sim_opt, timing, string);
    nom_voltage : 1.8;
    default_max_transition : \
        1.5;
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7")
        index_2("1, 2, 3, 4, 5, 6, 7")
    }
    cell ("tap") {
        area : 1.8768;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
    cell ("inv_1") {
        area : 5.6304;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556500");
                    values("0.0597, 0.0677, 0.0757, 0.0837, 0.0917, 0.0997, 0.1077", \
                           "0.0647, 0.0727, 0.0807, 0.0887, 0.0967, 0.1047, 0.1127", \
                           "0.0697, 0.0777, 0.0857, 0.0937, 0.1017, 0.1097, 0.1177", \
                           "0.0747, 0.0827, 0.0907, 0.0987, 0.1067, 0.1147, 0.1227", \
                           "0.0797, 0.0877, 0.0957, 0.1037, 0.1117, 0.1197, 0.1277", \
                           "0.0847, 0.0927, 0.1007, 0.1087, 0.1167, 0.1247, 0.1327", \
                           "0.0897, 0.0977, 0.1057, 0.1137, 0.1217, 0.1297, 0.1377");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556500");
                    values("0.0844, 0.0924, 0.1004, 0.1084, 0.1164, 0.1244, 0.1324", \
                           "0.0894, 0.0974, 0.1054, 0.1134, 0.1214, 0.1294, 0.1374", \
                           "0.0944, 0.1024, 0.1104, 0.1184, 0.1264, 0.1344, 0.1424", \
                           "0.0994, 0.1074, 0.1154, 0.1234, 0.1314, 0.1394, 0.1474", \
                           "0.1044, 0.1124, 0.1204, 0.1284, 0.1364, 0.1444, 0.1524", \
                           "0.1094, 0.1174, 0.1254, 0.1334, 0.1414, 0.1494, 0.1574", \
                           "0.1144, 0.1224, 0.1304, 0.1384, 0.1464, 0.1544, 0.1624");
                }
            }
        }
    }
    cell ("c2_1") {
        area : 16.891;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0031;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0029;
        }
        statetable ("A B", "IQ") {
            table : "H H : - : H, \
                     L L : - : L, \
                     H L : - : N, \
                     L H : - : N";
        }
        pin ("Y") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "B";
                sdf_cond : "B == 1'b1";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556500");
                    values("0.1177, 0.1257, 0.1337, 0.1417, 0.1497, 0.1577, 0.1657", \
                           "0.1227, 0.1307, 0.1387, 0.1467, 0.1547, 0.1627, 0.1707", \
                           "0.1277, 0.1357, 0.1437, 0.1517, 0.1597, 0.1677, 0.1757", \
                           "0.1327, 0.1407, 0.1487, 0.1567, 0.1647, 0.1727, 0.1807", \
                           "0.1377, 0.1457, 0.1537, 0.1617, 0.1697, 0.1777, 0.1857", \
                           "0.1427, 0.1507, 0.1587, 0.1667, 0.1747, 0.1827, 0.1907", \
                           "0.1477, 0.1557, 0.1637, 0.1717, 0.1797, 0.1877, 0.1957");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "!B";
                sdf_cond : "B == 1'b0";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556500");
                    values("0.0453, 0.0533, 0.0613, 0.0693, 0.0773, 0.0853, 0.0933", \
                           "0.0503, 0.0583, 0.0663, 0.0743, 0.0823, 0.0903, 0.0983", \
                           "0.0553, 0.0633, 0.0713, 0.0793, 0.0873, 0.0953, 0.1033", \
                           "0.0603, 0.0683, 0.0763, 0.0843, 0.0923, 0.1003, 0.1083", \
                           "0.0653, 0.0733, 0.0813, 0.0893, 0.0973, 0.1053, 0.1133", \
                           "0.0703, 0.0783, 0.0863, 0.0943, 0.1023, 0.1103, 0.1183", \
                           "0.0753, 0.0833, 0.0913, 0.0993, 0.1073, 0.1153, 0.1233");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                when : "A";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556500");
                    values("0.1322, 0.1402, 0.1482, 0.1562, 0.1642, 0.1722, 0.1802", \
                           "0.1372, 0.1452, 0.1532, 0.1612, 0.1692, 0.1772, 0.1852", \
                           "0.1422, 0.1502, 0.1582, 0.1662, 0.1742, 0.1822, 0.1902", \
                           "0.1472, 0.1552, 0.1632, 0.1712, 0.1792, 0.1872, 0.1952", \
                           "0.1522, 0.1602, 0.1682, 0.1762, 0.1842, 0.1922, 0.2002", \
                           "0.1572, 0.1652, 0.1732, 0.1812, 0.1892, 0.1972, 0.2052", \
                           "0.1622, 0.1702, 0.1782, 0.1862, 0.1942, 0.2022, 0.2102");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                when : "!A";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556500");
                    values("0.0531, 0.0611, 0.0691, 0.0771, 0.0851, 0.0931, 0.1011", \
                           "0.0581, 0.0661, 0.0741, 0.0821, 0.0901, 0.0981, 0.1061", \
                           "0.0631, 0.0711, 0.0791, 0.0871, 0.0951, 0.1031, 0.1111", \
                           "0.0681, 0.0761, 0.0841, 0.0921, 0.1001, 0.1081, 0.1161", \
                           "0.0731, 0.0811, 0.0891, 0.0971, 0.1051, 0.1131, 0.1211", \
                           "0.0781, 0.0861, 0.0941, 0.1021, 0.1101, 0.1181, 0.1261", \
                           "0.0831, 0.0911, 0.0991, 0.1071, 0.1151, 0.1231, 0.1311");
                }
            }
        }
    }
}
