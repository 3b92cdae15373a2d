deck with a missing include
.include inner/none.spice
.end
