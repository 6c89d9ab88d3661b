* Smoke cell: npn13G2 1:24 in a 5x5 block with dummies
.subckt smoke_npn24 c1 cn e sub
XQ0 c1 c1 e sub npn13G2
XQ1 cn cn e sub npn13G2
XQ2 cn cn e sub npn13G2
XQ3 cn cn e sub npn13G2
XQ4 cn cn e sub npn13G2
XQ5 cn cn e sub npn13G2
XQ6 cn cn e sub npn13G2
XQ7 cn cn e sub npn13G2
XQ8 cn cn e sub npn13G2
XQ9 cn cn e sub npn13G2
XQ10 cn cn e sub npn13G2
XQ11 cn cn e sub npn13G2
XQ12 cn cn e sub npn13G2
XQ13 cn cn e sub npn13G2
XQ14 cn cn e sub npn13G2
XQ15 cn cn e sub npn13G2
XQ16 cn cn e sub npn13G2
XQ17 cn cn e sub npn13G2
XQ18 cn cn e sub npn13G2
XQ19 cn cn e sub npn13G2
XQ20 cn cn e sub npn13G2
XQ21 cn cn e sub npn13G2
XQ22 cn cn e sub npn13G2
XQ23 cn cn e sub npn13G2
XQ24 cn cn e sub npn13G2
XD1 sub sub sub sub npn13G2
XD2 sub sub sub sub npn13G2
XD3 sub sub sub sub npn13G2
XD4 sub sub sub sub npn13G2
XD5 sub sub sub sub npn13G2
XD6 sub sub sub sub npn13G2
XD7 sub sub sub sub npn13G2
XD8 sub sub sub sub npn13G2
XD9 sub sub sub sub npn13G2
XD10 sub sub sub sub npn13G2
XD11 sub sub sub sub npn13G2
XD12 sub sub sub sub npn13G2
XD13 sub sub sub sub npn13G2
XD14 sub sub sub sub npn13G2
XD15 sub sub sub sub npn13G2
XD16 sub sub sub sub npn13G2
XD17 sub sub sub sub npn13G2
XD18 sub sub sub sub npn13G2
XD19 sub sub sub sub npn13G2
XD20 sub sub sub sub npn13G2
XD21 sub sub sub sub npn13G2
XD22 sub sub sub sub npn13G2
XD23 sub sub sub sub npn13G2
XD24 sub sub sub sub npn13G2
.ends
