* PART
R1 a b 1k
.include deeper.spice
