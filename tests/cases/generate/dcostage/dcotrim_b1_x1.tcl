kind      dcostage
trim_bits 1
drive     x1
