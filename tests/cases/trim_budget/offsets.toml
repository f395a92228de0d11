# Budget for the tests: no spread, tail errors without mismatch of unequal size and sign in each range
[tt]
lsb = 0
high_offset = -3
low_offset = 2
cells = { shift = 0, sigma = 0 }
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
high_offset = 2
low_offset = -3
carry = "tt"

[ss_85c]
lsb = 0
high_offset = 3
low_offset = -2
carry = "tt"

[ff_0c]
lsb = 0
high_offset = -2
low_offset = 3
carry = "tt"

[ff_85c]
lsb = 0
high_offset = -1
low_offset = -1
carry = "tt"
