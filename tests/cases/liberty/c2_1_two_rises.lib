/* c2_1_two_rises.lib  a C-element whose input A has two groups that give a
 * rise (0.1567 and 0.2100) and two that give a fall (0.0843 and 0.0611): the
 * Verilog takes the greatest of each, whatever their order. */
library ("ipc12t_two_rises") {
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    cell ("c2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        statetable ("A B", "IQ") {
            table : "H H : - : H, L L : - : L, H L : - : N, L H : - : N";
        }
        pin ("Y") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "A";
                when : "B";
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
                when : "!B";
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
                related_pin : "A";
                when : "B";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556500");
                    values("0.1710, 0.1790, 0.1870, 0.1950, 0.2030, 0.2110, 0.2190", \
                           "0.1760, 0.1840, 0.1920, 0.2000, 0.2080, 0.2160, 0.2240", \
                           "0.1810, 0.1890, 0.1970, 0.2050, 0.2130, 0.2210, 0.2290", \
                           "0.1860, 0.1940, 0.2020, 0.2100, 0.2180, 0.2260, 0.2340", \
                           "0.1910, 0.1990, 0.2070, 0.2150, 0.2230, 0.2310, 0.2390", \
                           "0.1960, 0.2040, 0.2120, 0.2200, 0.2280, 0.2360, 0.2440", \
                           "0.2010, 0.2090, 0.2170, 0.2250, 0.2330, 0.2410, 0.2490");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556500");
                    values("0.0221, 0.0301, 0.0381, 0.0461, 0.0541, 0.0621, 0.0701", \
                           "0.0271, 0.0351, 0.0431, 0.0511, 0.0591, 0.0671, 0.0751", \
                           "0.0321, 0.0401, 0.0481, 0.0561, 0.0641, 0.0721, 0.0801", \
                           "0.0371, 0.0451, 0.0531, 0.0611, 0.0691, 0.0771, 0.0851", \
                           "0.0421, 0.0501, 0.0581, 0.0661, 0.0741, 0.0821, 0.0901", \
                           "0.0471, 0.0551, 0.0631, 0.0711, 0.0791, 0.0871, 0.0951", \
                           "0.0521, 0.0601, 0.0681, 0.0761, 0.0841, 0.0921, 0.1001");
                }
            }
            timing () {
                related_pin : "B";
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
