kind      dcostage
trim_bits 3
drive     x1
