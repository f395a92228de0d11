# Budget for the tests: every kind of term, a residual wider and one narrower than its quantisation, and carried corners
[tt]
lsb = 4.11
high_offset = 1.0
low_offset = 1.5
cells = { shift = -0.1, sigma = 0.4 }
own = { sigma = 0.6 }
replica = { shift = 0.2, sigma = 0.3 }
outputs = { shift = 0, sigma = 0.05 }
target = { shift = 0.1, sigma = 0.2 }
sense = { shift = 0, sigma = 0.1 }
residual = { shift = -0.5, sigma = 1.24 }
collector = { shift = 0, sigma = 0 }
low_share = { shift = 0.1, sigma = 0.6 }
low_gain = { shift = 0, sigma = 0.2 }

[ss_0c]
lsb = 3.2
high_offset = -1.0
low_offset = -1.5
cells = { shift = 0, sigma = 0.4 }
own = { sigma = 0.6 }
replica = { shift = 0, sigma = 0.3 }
outputs = { shift = 0, sigma = 0.05 }
target = { shift = 0, sigma = 0.2 }
sense = { shift = 0, sigma = 0.1 }
residual = { shift = 0.3, sigma = 0.5 }
collector = { shift = 0, sigma = 0 }
low_share = { shift = 0, sigma = 0.6 }
low_gain = { shift = 0, sigma = 0.2 }

[ss_85c]
lsb = 2.89
high_offset = 0
low_offset = 0
carry = "tt"

[ff_0c]
lsb = 4.38
high_offset = 0
low_offset = 0
carry = "ss_0c"

[ff_85c]
lsb = 4.11
high_offset = 0
low_offset = 0
carry = "tt"
