cells {sg13g2_einvn_2}
pins {A A Y Z}
about {the kit's smallest tri-state inverter}
when {{code 0} EN&!T0&!T1&!T2 {code 7} EN&T0&T1&T2}
assembly {
    {main leg} {sg13g2_einvn_8 sg13g2_einvn_8 sg13g2_einvn_2}
    {trim leg T0} {sg13g2_einvn_2}
    {trim leg T1} {sg13g2_einvn_4}
    {trim leg T2} {sg13g2_einvn_8}
    {TE_B of the trim legs, EN nand Tk} {sg13g2_nand2_1 sg13g2_nand2_1 sg13g2_nand2_1}
    {TE_B of the main leg, EN inverted} {sg13g2_inv_1}
}
