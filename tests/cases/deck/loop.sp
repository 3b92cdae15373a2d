deck that includes itself
.include loop.sp
.end
