kind      dcostage
drive     x1
trim_bits 0x4
