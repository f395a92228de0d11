# Budget for the tests: a corner carried from a corner that is itself carried
[tt]
lsb = 4
high_offset = 0
low_offset = 0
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
lsb = 2
high_offset = 0
low_offset = 0
carry = "tt"

[ss_85c]
lsb = 2
high_offset = 0
low_offset = 0
carry = "tt"

[ff_0c]
lsb = 2
high_offset = 0
low_offset = 0
carry = "ss_0c"

[ff_85c]
lsb = 4
high_offset = 0
low_offset = 0
carry = "tt"

[[records]]
construction = "first"
commit = "0000001"
worst = { tt = 1.9, ff_85c = 1.0 }

[[records]]
construction = "second"
commit = "0000002"
worst = { ss_0c = 0.5 }
