* SHARED
R2 b c 2k
