* the same array with the 1 Cu group of the P side and the N side 16 Cu group m3 left out
.subckt other a b
X0 a b cap_cmim l=2u w=2u
.ends other
.subckt cdac topp topn
X0 topp botp_m0 cap_cmim l=2u w=2u
X1 topp botp_m0 cap_cmim l=2u w=2u
X2 topp botp_m0 cap_cmim l=2u w=2u
X3 topp botp_m0 cap_cmim l=2u w=2u
X4 topp botp_m0 cap_cmim l=2u w=2u
X5 topp botp_m0 cap_cmim l=2u w=2u
X6 topp botp_m0 cap_cmim l=2u w=2u
X7 topp botp_m0 cap_cmim l=2u w=2u
X8 topp botp_m0 cap_cmim l=2u w=2u
X9 topp botp_m0 cap_cmim l=2u w=2u
X10 topp botp_m0 cap_cmim l=2u w=2u
X11 topp botp_m0 cap_cmim l=2u w=2u
X12 topp botp_m0 cap_cmim l=2u w=2u
X13 topp botp_m0 cap_cmim l=2u w=2u
X14 topp botp_m0 cap_cmim l=2u w=2u
X15 topp botp_m0 cap_cmim l=2u w=2u
X16 topp botp_m1 cap_cmim l=2u w=2u
X17 topp botp_m1 cap_cmim l=2u w=2u
X18 topp botp_m1 cap_cmim l=2u w=2u
X19 topp botp_m1 cap_cmim l=2u w=2u
X20 topp botp_m1 cap_cmim l=2u w=2u
X21 topp botp_m1 cap_cmim l=2u w=2u
X22 topp botp_m1 cap_cmim l=2u w=2u
X23 topp botp_m1 cap_cmim l=2u w=2u
X24 topp botp_m1 cap_cmim l=2u w=2u
X25 topp botp_m1 cap_cmim l=2u w=2u
X26 topp botp_m1 cap_cmim l=2u w=2u
X27 topp botp_m1 cap_cmim l=2u w=2u
X28 topp botp_m1 cap_cmim l=2u w=2u
X29 topp botp_m1 cap_cmim l=2u w=2u
X30 topp botp_m1 cap_cmim l=2u w=2u
X31 topp botp_m1 cap_cmim l=2u w=2u
X32 topp botp_m2 cap_cmim l=2u w=2u
X33 topp botp_m2 cap_cmim l=2u w=2u
X34 topp botp_m2 cap_cmim l=2u w=2u
X35 topp botp_m2 cap_cmim l=2u w=2u
X36 topp botp_m2 cap_cmim l=2u w=2u
X37 topp botp_m2 cap_cmim l=2u w=2u
X38 topp botp_m2 cap_cmim l=2u w=2u
X39 topp botp_m2 cap_cmim l=2u w=2u
X40 topp botp_m2 cap_cmim l=2u w=2u
X41 topp botp_m2 cap_cmim l=2u w=2u
X42 topp botp_m2 cap_cmim l=2u w=2u
X43 topp botp_m2 cap_cmim l=2u w=2u
X44 topp botp_m2 cap_cmim l=2u w=2u
X45 topp botp_m2 cap_cmim l=2u w=2u
X46 topp botp_m2 cap_cmim l=2u w=2u
X47 topp botp_m2 cap_cmim l=2u w=2u
X48 topp botp_m3 cap_cmim l=2u w=2u
X49 topp botp_m3 cap_cmim l=2u w=2u
X50 topp botp_m3 cap_cmim l=2u w=2u
X51 topp botp_m3 cap_cmim l=2u w=2u
X52 topp botp_m3 cap_cmim l=2u w=2u
X53 topp botp_m3 cap_cmim l=2u w=2u
X54 topp botp_m3 cap_cmim l=2u w=2u
X55 topp botp_m3 cap_cmim l=2u w=2u
X56 topp botp_m3 cap_cmim l=2u w=2u
X57 topp botp_m3 cap_cmim l=2u w=2u
X58 topp botp_m3 cap_cmim l=2u w=2u
X59 topp botp_m3 cap_cmim l=2u w=2u
X60 topp botp_m3 cap_cmim l=2u w=2u
X61 topp botp_m3 cap_cmim l=2u w=2u
X62 topp botp_m3 cap_cmim l=2u w=2u
X63 topp botp_m3 cap_cmim l=2u w=2u
X64 topp botp_m4 cap_cmim l=2u w=2u
X65 topp botp_m4 cap_cmim l=2u w=2u
X66 topp botp_m4 cap_cmim l=2u w=2u
X67 topp botp_m4 cap_cmim l=2u w=2u
X68 topp botp_m4 cap_cmim l=2u w=2u
X69 topp botp_m4 cap_cmim l=2u w=2u
X70 topp botp_m4 cap_cmim l=2u w=2u
X71 topp botp_m4 cap_cmim l=2u w=2u
X72 topp botp_m4 cap_cmim l=2u w=2u
X73 topp botp_m4 cap_cmim l=2u w=2u
X74 topp botp_m4 cap_cmim l=2u w=2u
X75 topp botp_m4 cap_cmim l=2u w=2u
X76 topp botp_m4 cap_cmim l=2u w=2u
X77 topp botp_m4 cap_cmim l=2u w=2u
X78 topp botp_m4 cap_cmim l=2u w=2u
X79 topp botp_m4 cap_cmim l=2u w=2u
X80 topp botp_m5 cap_cmim l=2u w=2u
X81 topp botp_m5 cap_cmim l=2u w=2u
X82 topp botp_m5 cap_cmim l=2u w=2u
X83 topp botp_m5 cap_cmim l=2u w=2u
X84 topp botp_m5 cap_cmim l=2u w=2u
X85 topp botp_m5 cap_cmim l=2u w=2u
X86 topp botp_m5 cap_cmim l=2u w=2u
X87 topp botp_m5 cap_cmim l=2u w=2u
X88 topp botp_m5 cap_cmim l=2u w=2u
X89 topp botp_m5 cap_cmim l=2u w=2u
X90 topp botp_m5 cap_cmim l=2u w=2u
X91 topp botp_m5 cap_cmim l=2u w=2u
X92 topp botp_m5 cap_cmim l=2u w=2u
X93 topp botp_m5 cap_cmim l=2u w=2u
X94 topp botp_m5 cap_cmim l=2u w=2u
X95 topp botp_m5 cap_cmim l=2u w=2u
X96 topp botp_l4 cap_cmim l=2u w=2u
X97 topp botp_l4 cap_cmim l=2u w=2u
X98 topp botp_l4 cap_cmim l=2u w=2u
X99 topp botp_l4 cap_cmim l=2u w=2u
X100 topp botp_l4 cap_cmim l=2u w=2u
X101 topp botp_l4 cap_cmim l=2u w=2u
X102 topp botp_l4 cap_cmim l=2u w=2u
X103 topp botp_l4 cap_cmim l=2u w=2u
X104 topp botp_l4 cap_cmim l=2u w=2u
X105 topp botp_l4 cap_cmim l=2u w=2u
X106 topp botp_l4 cap_cmim l=2u w=2u
X107 topp botp_l4 cap_cmim l=2u w=2u
X108 topp botp_l4 cap_cmim l=2u w=2u
X109 topp botp_l4 cap_cmim l=2u w=2u
X110 topp botp_l4 cap_cmim l=2u w=2u
X111 topp botp_l4 cap_cmim l=2u w=2u
X112 topp botp_l3 cap_cmim l=2u w=2u
X113 topp botp_l3 cap_cmim l=2u w=2u
X114 topp botp_l3 cap_cmim l=2u w=2u
X115 topp botp_l3 cap_cmim l=2u w=2u
X116 topp botp_l3 cap_cmim l=2u w=2u
X117 topp botp_l3 cap_cmim l=2u w=2u
X118 topp botp_l3 cap_cmim l=2u w=2u
X119 topp botp_l3 cap_cmim l=2u w=2u
X120 topp botp_l2 cap_cmim l=2u w=2u
X121 topp botp_l2 cap_cmim l=2u w=2u
X122 topp botp_l2 cap_cmim l=2u w=2u
X123 topp botp_l2 cap_cmim l=2u w=2u
X124 topp botp_l1 cap_cmim l=2u w=2u
X125 topp botp_l1 cap_cmim l=2u w=2u
X127 topp vrefn cap_cmim l=2u w=2u
X128 topn botn_m0 cap_cmim l=2u w=2u
X129 topn botn_m0 cap_cmim l=2u w=2u
X130 topn botn_m0 cap_cmim l=2u w=2u
X131 topn botn_m0 cap_cmim l=2u w=2u
X132 topn botn_m0 cap_cmim l=2u w=2u
X133 topn botn_m0 cap_cmim l=2u w=2u
X134 topn botn_m0 cap_cmim l=2u w=2u
X135 topn botn_m0 cap_cmim l=2u w=2u
X136 topn botn_m0 cap_cmim l=2u w=2u
X137 topn botn_m0 cap_cmim l=2u w=2u
X138 topn botn_m0 cap_cmim l=2u w=2u
X139 topn botn_m0 cap_cmim l=2u w=2u
X140 topn botn_m0 cap_cmim l=2u w=2u
X141 topn botn_m0 cap_cmim l=2u w=2u
X142 topn botn_m0 cap_cmim l=2u w=2u
X143 topn botn_m0 cap_cmim l=2u w=2u
X144 topn botn_m1 cap_cmim l=2u w=2u
X145 topn botn_m1 cap_cmim l=2u w=2u
X146 topn botn_m1 cap_cmim l=2u w=2u
X147 topn botn_m1 cap_cmim l=2u w=2u
X148 topn botn_m1 cap_cmim l=2u w=2u
X149 topn botn_m1 cap_cmim l=2u w=2u
X150 topn botn_m1 cap_cmim l=2u w=2u
X151 topn botn_m1 cap_cmim l=2u w=2u
X152 topn botn_m1 cap_cmim l=2u w=2u
X153 topn botn_m1 cap_cmim l=2u w=2u
X154 topn botn_m1 cap_cmim l=2u w=2u
X155 topn botn_m1 cap_cmim l=2u w=2u
X156 topn botn_m1 cap_cmim l=2u w=2u
X157 topn botn_m1 cap_cmim l=2u w=2u
X158 topn botn_m1 cap_cmim l=2u w=2u
X159 topn botn_m1 cap_cmim l=2u w=2u
X160 topn botn_m2 cap_cmim l=2u w=2u
X161 topn botn_m2 cap_cmim l=2u w=2u
X162 topn botn_m2 cap_cmim l=2u w=2u
X163 topn botn_m2 cap_cmim l=2u w=2u
X164 topn botn_m2 cap_cmim l=2u w=2u
X165 topn botn_m2 cap_cmim l=2u w=2u
X166 topn botn_m2 cap_cmim l=2u w=2u
X167 topn botn_m2 cap_cmim l=2u w=2u
X168 topn botn_m2 cap_cmim l=2u w=2u
X169 topn botn_m2 cap_cmim l=2u w=2u
X170 topn botn_m2 cap_cmim l=2u w=2u
X171 topn botn_m2 cap_cmim l=2u w=2u
X172 topn botn_m2 cap_cmim l=2u w=2u
X173 topn botn_m2 cap_cmim l=2u w=2u
X174 topn botn_m2 cap_cmim l=2u w=2u
X175 topn botn_m2 cap_cmim l=2u w=2u
X192 topn botn_m4 cap_cmim l=2u w=2u
X193 topn botn_m4 cap_cmim l=2u w=2u
X194 topn botn_m4 cap_cmim l=2u w=2u
X195 topn botn_m4 cap_cmim l=2u w=2u
X196 topn botn_m4 cap_cmim l=2u w=2u
X197 topn botn_m4 cap_cmim l=2u w=2u
X198 topn botn_m4 cap_cmim l=2u w=2u
X199 topn botn_m4 cap_cmim l=2u w=2u
X200 topn botn_m4 cap_cmim l=2u w=2u
X201 topn botn_m4 cap_cmim l=2u w=2u
X202 topn botn_m4 cap_cmim l=2u w=2u
X203 topn botn_m4 cap_cmim l=2u w=2u
X204 topn botn_m4 cap_cmim l=2u w=2u
X205 topn botn_m4 cap_cmim l=2u w=2u
X206 topn botn_m4 cap_cmim l=2u w=2u
X207 topn botn_m4 cap_cmim l=2u w=2u
X208 topn botn_m5 cap_cmim l=2u w=2u
X209 topn botn_m5 cap_cmim l=2u w=2u
X210 topn botn_m5 cap_cmim l=2u w=2u
X211 topn botn_m5 cap_cmim l=2u w=2u
X212 topn botn_m5 cap_cmim l=2u w=2u
X213 topn botn_m5 cap_cmim l=2u w=2u
X214 topn botn_m5 cap_cmim l=2u w=2u
X215 topn botn_m5 cap_cmim l=2u w=2u
X216 topn botn_m5 cap_cmim l=2u w=2u
X217 topn botn_m5 cap_cmim l=2u w=2u
X218 topn botn_m5 cap_cmim l=2u w=2u
X219 topn botn_m5 cap_cmim l=2u w=2u
X220 topn botn_m5 cap_cmim l=2u w=2u
X221 topn botn_m5 cap_cmim l=2u w=2u
X222 topn botn_m5 cap_cmim l=2u w=2u
X223 topn botn_m5 cap_cmim l=2u w=2u
X224 topn botn_l4 cap_cmim l=2u w=2u
X225 topn botn_l4 cap_cmim l=2u w=2u
X226 topn botn_l4 cap_cmim l=2u w=2u
X227 topn botn_l4 cap_cmim l=2u w=2u
X228 topn botn_l4 cap_cmim l=2u w=2u
X229 topn botn_l4 cap_cmim l=2u w=2u
X230 topn botn_l4 cap_cmim l=2u w=2u
X231 topn botn_l4 cap_cmim l=2u w=2u
X232 topn botn_l4 cap_cmim l=2u w=2u
X233 topn botn_l4 cap_cmim l=2u w=2u
X234 topn botn_l4 cap_cmim l=2u w=2u
X235 topn botn_l4 cap_cmim l=2u w=2u
X236 topn botn_l4 cap_cmim l=2u w=2u
X237 topn botn_l4 cap_cmim l=2u w=2u
X238 topn botn_l4 cap_cmim l=2u w=2u
X239 topn botn_l4 cap_cmim l=2u w=2u
X240 topn botn_l3 cap_cmim l=2u w=2u
X241 topn botn_l3 cap_cmim l=2u w=2u
X242 topn botn_l3 cap_cmim l=2u w=2u
X243 topn botn_l3 cap_cmim l=2u w=2u
X244 topn botn_l3 cap_cmim l=2u w=2u
X245 topn botn_l3 cap_cmim l=2u w=2u
X246 topn botn_l3 cap_cmim l=2u w=2u
X247 topn botn_l3 cap_cmim l=2u w=2u
X248 topn botn_l2 cap_cmim l=2u w=2u
X249 topn botn_l2 cap_cmim l=2u w=2u
X250 topn botn_l2 cap_cmim l=2u w=2u
X251 topn botn_l2 cap_cmim l=2u w=2u
X252 topn botn_l1 cap_cmim l=2u w=2u
X253 topn botn_l1 cap_cmim l=2u w=2u
X254 topn botn_l0 cap_cmim l=2u w=2u
X255 topn vrefn cap_cmim l=2u w=2u
X256 vss vss cap_cmim l=2u w=2u
.ends cdac
