kind      dcostage
trim_bits 2
drive     x1
