* Smoke cell: npn13G2 1:2 in a 3x1 block, no dummies, no ring
.subckt smoke_npn2 c1 cn e sub
XQ0 c1 c1 e sub npn13G2
XQ1 cn cn e sub npn13G2
XQ2 cn cn e sub npn13G2
.ends
