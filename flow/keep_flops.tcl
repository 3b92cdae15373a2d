# Synthesis merges equal flops, which would leave one flop driving CMP, P2 and P3 and would drop
# the copies of LAT and PDN, so every flop with an asynchronous clear is kept as written.
setattr -set keep 1 {t:$aldff}
