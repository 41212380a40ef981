/* verilog_errors.lib  cells that read as Liberty but cannot become Verilog */
library ("ipc12t_errors") {
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    cell ("bad_function") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "A & (B";
        }
    }
    cell ("unknown_name") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "A & Q";
        }
    }
    cell ("bad_statetable") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        statetable ("A B", "IQ") {
            table : "H H : - : H, L L : L, H L : - : N";
        }
        pin ("Y") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("bad_symbol") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        statetable ("A B", "IQ") {
            table : "H H : - : H, L Z : - : L";
        }
        pin ("Y") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("small_table") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "A'";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0088218, 0.1556500");
                    values("0.0844, 0.0924, 0.1004", \
                           "0.0894, 0.0974, 0.1054", \
                           "0.0944, 0.1024, 0.1104");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0088218, 0.1556500");
                    values("0.0597, 0.0677, 0.0757", \
                           "0.0647, 0.0727, 0.0807", \
                           "0.0697, 0.0777, 0.0857");
                }
            }
        }
    }
    cell ("missing_fall") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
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
    cell ("foreign_statetable") {
        pin ("A") {
            direction : "input";
        }
        statetable ("A C", "IQ") {
            table : "H H : - : H, L L : - : L";
        }
        pin ("Y") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("both_granted") {
        pin ("R1") {
            direction : "input";
        }
        pin ("R2") {
            direction : "input";
        }
        statetable ("R1 R2", "IQ1 IQ2") {
            table : "L L : - - : L L, L H : - - : L H, H L : - - : H L, H H : L L : H H";
        }
        pin ("G1") {
            direction : "output";
            function : "IQ1";
        }
        pin ("G2") {
            direction : "output";
            function : "IQ2";
        }
    }
    cell ("arbiter_nodes") {
        pin ("R1") {
            direction : "input";
        }
        pin ("R2") {
            direction : "input";
        }
        statetable ("R1 R2", "IQ1 IQ2 IQ3") {
            table : "L L : - - - : L L L";
        }
        pin ("G1") {
            direction : "output";
            function : "IQ1";
        }
        pin ("G2") {
            direction : "output";
            function : "IQ2";
        }
    }
    cell ("arbiter_entry") {
        pin ("R1") {
            direction : "input";
        }
        pin ("R2") {
            direction : "input";
        }
        statetable ("R1 R2", "IQ1 IQ2") {
            table : "L L : - - : L L, L H : - - : L H, H L : - - : H L, H H : L : X X";
        }
        pin ("G1") {
            direction : "output";
            function : "IQ1";
        }
        pin ("G2") {
            direction : "output";
            function : "IQ2";
        }
    }
    cell ("arbiter_symbol") {
        pin ("R1") {
            direction : "input";
        }
        pin ("R2") {
            direction : "input";
        }
        statetable ("R1 R2", "IQ1 IQ2") {
            table : "L R : - - : L L";
        }
        pin ("G1") {
            direction : "output";
            function : "IQ1";
        }
        pin ("G2") {
            direction : "output";
            function : "IQ2";
        }
    }
    cell ("arbiter_inputs") {
        pin ("R1") {
            direction : "input";
        }
        pin ("R2") {
            direction : "input";
        }
        statetable ("R1 R3", "IQ1 IQ2") {
            table : "L L : - - : L L, L H : - - : L H, H L : - - : H L";
        }
        pin ("G1") {
            direction : "output";
            function : "IQ1";
        }
        pin ("G2") {
            direction : "output";
            function : "IQ2";
        }
    }
    cell ("arbiter_when") {
        pin ("R1") {
            direction : "input";
        }
        pin ("R2") {
            direction : "input";
        }
        statetable ("R1 R2", "IQ1 IQ2") {
            table : "L L : - - : L L, L H : - - : L H, H L : - - : H L";
        }
        pin ("G1") {
            direction : "output";
            function : "IQ1";
        }
        pin ("G2") {
            direction : "output";
            function : "IQ2";
        }
        pin ("G3") {
            direction : "output";
            function : "IQ1";
            timing () {
                related_pin : "R1";
                when : "R2 &";
            }
        }
    }
}
