* leaf of the inliner test
R4 leaf 0 4
