* Smoke cell: npn13G2 1:8 in a 3x3 block with dummies and a ptap ring
.subckt smoke_npn8 c1 cn e sub
XQ0 c1 c1 e sub npn13G2
XQ1 cn cn e sub npn13G2
XQ2 cn cn e sub npn13G2
XQ3 cn cn e sub npn13G2
XQ4 cn cn e sub npn13G2
XQ5 cn cn e sub npn13G2
XQ6 cn cn e sub npn13G2
XQ7 cn cn e sub npn13G2
XQ8 cn cn e sub npn13G2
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
.ends
