C1 b 0 1p
