* part of the inliner test
.subckt bench_keep a b
R2 a b 2
.ends bench_keep
.SUBCKT Rutsine_Cmp a b
R3 a b 3
.ENDS
.include model_leaf.sp
