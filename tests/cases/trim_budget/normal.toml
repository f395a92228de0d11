# Budget for the tests: one shared normal term (the cells' mean, sigma 1.5) at tt, carried to every corner
[tt]
lsb = 0
high_offset = 0
low_offset = 0
cells = { shift = 0, sigma = 1.5 }
own = { sigma = 0 }
replica = { shift = 0, sigma = 0 }
outputs = { shift = 0, sigma = 0 }
target = { shift = 0, sigma = 0 }
sense = { shift = 0, sigma = 0 }
residual = { shift = 0, sigma = 0 }
collector = { shift = 0, sigma = 0 }
low_share = { shift = 0, sigma = 0 }
low_gain = { shift = 0, sigma = 0 }

[ss_0c]
lsb = 0
high_offset = 0
low_offset = 0
carry = "tt"

[ss_85c]
lsb = 0
high_offset = 0
low_offset = 0
carry = "tt"

[ff_0c]
lsb = 0
high_offset = 0
low_offset = 0
carry = "tt"

[ff_85c]
lsb = 0
high_offset = 0
low_offset = 0
carry = "tt"
