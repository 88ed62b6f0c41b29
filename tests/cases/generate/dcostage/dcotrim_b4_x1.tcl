kind      dcostage
trim_bits 4
drive     x1
