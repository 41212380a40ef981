/* ===========================================================================
 * mutex_1.lib  hand-made Liberty of the mutual exclusion element
 * ===========================================================================
 * The statetable and the eight arcs are those of the characterised cell.
 * Every delay table is 7 by 7 with its own table point at values[3][3], and
 * the handover rise (R1 fall to G2 rise) comes after the release of G1.
 */
library ("ipc12t_cases_tt_025C_1v80") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7")
        index_2("1, 2, 3, 4, 5, 6, 7")
    }
    cell ("mutex_1") {
        area : 22.5216;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        statetable ("R1 R2", "IQ1 IQ2") {
            table : "L L : - - : L L, L H : - - : L H, H L : - - : H L, \
                     H H : L L : X X, H H : L H : N N, H H : H L : N N";
        }
        pin ("R1") {
            direction : "input";
            capacitance : 0.0011;
        }
        pin ("R2") {
            direction : "input";
            capacitance : 0.0011;
        }
        pin ("G1") {
            direction : "output";
            function : "IQ1";
            timing () {
                related_pin : "R1";
                when : "!R2";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556500");
                    values("0.1312, 0.1392, 0.1472, 0.1552, 0.1632, 0.1712, 0.1792", \
                           "0.1362, 0.1442, 0.1522, 0.1602, 0.1682, 0.1762, 0.1842", \
                           "0.1412, 0.1492, 0.1572, 0.1652, 0.1732, 0.1812, 0.1892", \
                           "0.1462, 0.1542, 0.1622, 0.1702, 0.1782, 0.1862, 0.1942", \
                           "0.1512, 0.1592, 0.1672, 0.1752, 0.1832, 0.1912, 0.1992", \
                           "0.1562, 0.1642, 0.1722, 0.1802, 0.1882, 0.1962, 0.2042", \
                           "0.1612, 0.1692, 0.1772, 0.1852, 0.1932, 0.2012, 0.2092");
                }
            }
            timing () {
                related_pin : "R1";
                when : "R2";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556500");
                    values("0.1413, 0.1493, 0.1573, 0.1653, 0.1733, 0.1813, 0.1893", \
                           "0.1463, 0.1543, 0.1623, 0.1703, 0.1783, 0.1863, 0.1943", \
                           "0.1513, 0.1593, 0.1673, 0.1753, 0.1833, 0.1913, 0.1993", \
                           "0.1563, 0.1643, 0.1723, 0.1803, 0.1883, 0.1963, 0.2043", \
                           "0.1613, 0.1693, 0.1773, 0.1853, 0.1933, 0.2013, 0.2093", \
                           "0.1663, 0.1743, 0.1823, 0.1903, 0.1983, 0.2063, 0.2143", \
                           "0.1713, 0.1793, 0.1873, 0.1953, 0.2033, 0.2113, 0.2193");
                }
            }
            timing () {
                related_pin : "R1";
                when : "!R2";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556500");
                    values("0.4211, 0.4291, 0.4371, 0.4451, 0.4531, 0.4611, 0.4691", \
                           "0.4261, 0.4341, 0.4421, 0.4501, 0.4581, 0.4661, 0.4741", \
                           "0.4311, 0.4391, 0.4471, 0.4551, 0.4631, 0.4711, 0.4791", \
                           "0.4361, 0.4441, 0.4521, 0.4601, 0.4681, 0.4761, 0.4841", \
                           "0.4411, 0.4491, 0.4571, 0.4651, 0.4731, 0.4811, 0.4891", \
                           "0.4461, 0.4541, 0.4621, 0.4701, 0.4781, 0.4861, 0.4941", \
                           "0.4511, 0.4591, 0.4671, 0.4751, 0.4831, 0.4911, 0.4991");
                }
            }
            timing () {
                related_pin : "R2";
                when : "R1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556500");
                    values("0.5114, 0.5194, 0.5274, 0.5354, 0.5434, 0.5514, 0.5594", \
                           "0.5164, 0.5244, 0.5324, 0.5404, 0.5484, 0.5564, 0.5644", \
                           "0.5214, 0.5294, 0.5374, 0.5454, 0.5534, 0.5614, 0.5694", \
                           "0.5264, 0.5344, 0.5424, 0.5504, 0.5584, 0.5664, 0.5744", \
                           "0.5314, 0.5394, 0.5474, 0.5554, 0.5634, 0.5714, 0.5794", \
                           "0.5364, 0.5444, 0.5524, 0.5604, 0.5684, 0.5764, 0.5844", \
                           "0.5414, 0.5494, 0.5574, 0.5654, 0.5734, 0.5814, 0.5894");
                }
            }
        }
        pin ("G2") {
            direction : "output";
            function : "IQ2";
            timing () {
                related_pin : "R1";
                when : "R2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556500");
                    values("0.5219, 0.5299, 0.5379, 0.5459, 0.5539, 0.5619, 0.5699", \
                           "0.5269, 0.5349, 0.5429, 0.5509, 0.5589, 0.5669, 0.5749", \
                           "0.5319, 0.5399, 0.5479, 0.5559, 0.5639, 0.5719, 0.5799", \
                           "0.5369, 0.5449, 0.5529, 0.5609, 0.5689, 0.5769, 0.5849", \
                           "0.5419, 0.5499, 0.5579, 0.5659, 0.5739, 0.5819, 0.5899", \
                           "0.5469, 0.5549, 0.5629, 0.5709, 0.5789, 0.5869, 0.5949", \
                           "0.5519, 0.5599, 0.5679, 0.5759, 0.5839, 0.5919, 0.5999");
                }
            }
            timing () {
                related_pin : "R2";
                when : "!R1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556500");
                    values("0.1317, 0.1397, 0.1477, 0.1557, 0.1637, 0.1717, 0.1797", \
                           "0.1367, 0.1447, 0.1527, 0.1607, 0.1687, 0.1767, 0.1847", \
                           "0.1417, 0.1497, 0.1577, 0.1657, 0.1737, 0.1817, 0.1897", \
                           "0.1467, 0.1547, 0.1627, 0.1707, 0.1787, 0.1867, 0.1947", \
                           "0.1517, 0.1597, 0.1677, 0.1757, 0.1837, 0.1917, 0.1997", \
                           "0.1567, 0.1647, 0.1727, 0.1807, 0.1887, 0.1967, 0.2047", \
                           "0.1617, 0.1697, 0.1777, 0.1857, 0.1937, 0.2017, 0.2097");
                }
            }
            timing () {
                related_pin : "R2";
                when : "R1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556500");
                    values("0.1418, 0.1498, 0.1578, 0.1658, 0.1738, 0.1818, 0.1898", \
                           "0.1468, 0.1548, 0.1628, 0.1708, 0.1788, 0.1868, 0.1948", \
                           "0.1518, 0.1598, 0.1678, 0.1758, 0.1838, 0.1918, 0.1998", \
                           "0.1568, 0.1648, 0.1728, 0.1808, 0.1888, 0.1968, 0.2048", \
                           "0.1618, 0.1698, 0.1778, 0.1858, 0.1938, 0.2018, 0.2098", \
                           "0.1668, 0.1748, 0.1828, 0.1908, 0.1988, 0.2068, 0.2148", \
                           "0.1718, 0.1798, 0.1878, 0.1958, 0.2038, 0.2118, 0.2198");
                }
            }
            timing () {
                related_pin : "R2";
                when : "!R1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556500");
                    values("0.4316, 0.4396, 0.4476, 0.4556, 0.4636, 0.4716, 0.4796", \
                           "0.4366, 0.4446, 0.4526, 0.4606, 0.4686, 0.4766, 0.4846", \
                           "0.4416, 0.4496, 0.4576, 0.4656, 0.4736, 0.4816, 0.4896", \
                           "0.4466, 0.4546, 0.4626, 0.4706, 0.4786, 0.4866, 0.4946", \
                           "0.4516, 0.4596, 0.4676, 0.4756, 0.4836, 0.4916, 0.4996", \
                           "0.4566, 0.4646, 0.4726, 0.4806, 0.4886, 0.4966, 0.5046", \
                           "0.4616, 0.4696, 0.4776, 0.4856, 0.4936, 0.5016, 0.5096");
                }
            }
        }
    }
}
