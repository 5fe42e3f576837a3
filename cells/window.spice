.subckt window outp outn refp refn reset strobe above below vbp vbn vdd vss

* ladder, 250 units, taps at 0.784 and 0.816 of the reference
xr1 refn ladder1 vss sky130_fd_pr__res_high_po w=1.41 l=1.875 ; one quarter-length unit everywhere, so the taps hold over corners and settle the tap capacitors within reset
xr2 ladder1 ladder2 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr3 ladder2 ladder3 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr4 ladder3 ladder4 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr5 ladder4 ladder5 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr6 ladder5 ladder6 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr7 ladder6 ladder7 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr8 ladder7 ladder8 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr9 ladder8 ladder9 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr10 ladder9 ladder10 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr11 ladder10 ladder11 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr12 ladder11 ladder12 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr13 ladder12 ladder13 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr14 ladder13 ladder14 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr15 ladder14 ladder15 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr16 ladder15 ladder16 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr17 ladder16 ladder17 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr18 ladder17 ladder18 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr19 ladder18 ladder19 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr20 ladder19 ladder20 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr21 ladder20 ladder21 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr22 ladder21 ladder22 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr23 ladder22 tapuppern vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr24 tapuppern ladder24 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr25 ladder24 ladder25 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr26 ladder25 ladder26 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr27 ladder26 taplowern vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr28 taplowern ladder28 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr29 ladder28 ladder29 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr30 ladder29 ladder30 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr31 ladder30 ladder31 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr32 ladder31 ladder32 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr33 ladder32 ladder33 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr34 ladder33 ladder34 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr35 ladder34 ladder35 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr36 ladder35 ladder36 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr37 ladder36 ladder37 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr38 ladder37 ladder38 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr39 ladder38 ladder39 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr40 ladder39 ladder40 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr41 ladder40 ladder41 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr42 ladder41 ladder42 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr43 ladder42 ladder43 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr44 ladder43 ladder44 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr45 ladder44 ladder45 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr46 ladder45 ladder46 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr47 ladder46 ladder47 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr48 ladder47 ladder48 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr49 ladder48 ladder49 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr50 ladder49 ladder50 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr51 ladder50 ladder51 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr52 ladder51 ladder52 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr53 ladder52 ladder53 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr54 ladder53 ladder54 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr55 ladder54 ladder55 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr56 ladder55 ladder56 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr57 ladder56 ladder57 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr58 ladder57 ladder58 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr59 ladder58 ladder59 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr60 ladder59 ladder60 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr61 ladder60 ladder61 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr62 ladder61 ladder62 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr63 ladder62 ladder63 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr64 ladder63 ladder64 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr65 ladder64 ladder65 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr66 ladder65 ladder66 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr67 ladder66 ladder67 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr68 ladder67 ladder68 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr69 ladder68 ladder69 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr70 ladder69 ladder70 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr71 ladder70 ladder71 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr72 ladder71 ladder72 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr73 ladder72 ladder73 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr74 ladder73 ladder74 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr75 ladder74 ladder75 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr76 ladder75 ladder76 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr77 ladder76 ladder77 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr78 ladder77 ladder78 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr79 ladder78 ladder79 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr80 ladder79 ladder80 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr81 ladder80 ladder81 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr82 ladder81 ladder82 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr83 ladder82 ladder83 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr84 ladder83 ladder84 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr85 ladder84 ladder85 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr86 ladder85 ladder86 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr87 ladder86 ladder87 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr88 ladder87 ladder88 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr89 ladder88 ladder89 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr90 ladder89 ladder90 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr91 ladder90 ladder91 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr92 ladder91 ladder92 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr93 ladder92 ladder93 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr94 ladder93 ladder94 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr95 ladder94 ladder95 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr96 ladder95 ladder96 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr97 ladder96 ladder97 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr98 ladder97 ladder98 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr99 ladder98 ladder99 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr100 ladder99 ladder100 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr101 ladder100 ladder101 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr102 ladder101 ladder102 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr103 ladder102 ladder103 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr104 ladder103 ladder104 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr105 ladder104 ladder105 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr106 ladder105 ladder106 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr107 ladder106 ladder107 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr108 ladder107 ladder108 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr109 ladder108 ladder109 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr110 ladder109 ladder110 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr111 ladder110 ladder111 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr112 ladder111 ladder112 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr113 ladder112 ladder113 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr114 ladder113 ladder114 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr115 ladder114 ladder115 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr116 ladder115 ladder116 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr117 ladder116 ladder117 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr118 ladder117 ladder118 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr119 ladder118 ladder119 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr120 ladder119 ladder120 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr121 ladder120 ladder121 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr122 ladder121 ladder122 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr123 ladder122 ladder123 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr124 ladder123 ladder124 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr125 ladder124 ladder125 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr126 ladder125 ladder126 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr127 ladder126 ladder127 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr128 ladder127 ladder128 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr129 ladder128 ladder129 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr130 ladder129 ladder130 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr131 ladder130 ladder131 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr132 ladder131 ladder132 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr133 ladder132 ladder133 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr134 ladder133 ladder134 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr135 ladder134 ladder135 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr136 ladder135 ladder136 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr137 ladder136 ladder137 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr138 ladder137 ladder138 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr139 ladder138 ladder139 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr140 ladder139 ladder140 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr141 ladder140 ladder141 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr142 ladder141 ladder142 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr143 ladder142 ladder143 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr144 ladder143 ladder144 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr145 ladder144 ladder145 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr146 ladder145 ladder146 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr147 ladder146 ladder147 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr148 ladder147 ladder148 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr149 ladder148 ladder149 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr150 ladder149 ladder150 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr151 ladder150 ladder151 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr152 ladder151 ladder152 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr153 ladder152 ladder153 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr154 ladder153 ladder154 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr155 ladder154 ladder155 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr156 ladder155 ladder156 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr157 ladder156 ladder157 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr158 ladder157 ladder158 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr159 ladder158 ladder159 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr160 ladder159 ladder160 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr161 ladder160 ladder161 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr162 ladder161 ladder162 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr163 ladder162 ladder163 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr164 ladder163 ladder164 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr165 ladder164 ladder165 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr166 ladder165 ladder166 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr167 ladder166 ladder167 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr168 ladder167 ladder168 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr169 ladder168 ladder169 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr170 ladder169 ladder170 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr171 ladder170 ladder171 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr172 ladder171 ladder172 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr173 ladder172 ladder173 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr174 ladder173 ladder174 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr175 ladder174 ladder175 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr176 ladder175 ladder176 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr177 ladder176 ladder177 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr178 ladder177 ladder178 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr179 ladder178 ladder179 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr180 ladder179 ladder180 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr181 ladder180 ladder181 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr182 ladder181 ladder182 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr183 ladder182 ladder183 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr184 ladder183 ladder184 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr185 ladder184 ladder185 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr186 ladder185 ladder186 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr187 ladder186 ladder187 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr188 ladder187 ladder188 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr189 ladder188 ladder189 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr190 ladder189 ladder190 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr191 ladder190 ladder191 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr192 ladder191 ladder192 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr193 ladder192 ladder193 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr194 ladder193 ladder194 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr195 ladder194 ladder195 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr196 ladder195 ladder196 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr197 ladder196 ladder197 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr198 ladder197 ladder198 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr199 ladder198 ladder199 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr200 ladder199 ladder200 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr201 ladder200 ladder201 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr202 ladder201 ladder202 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr203 ladder202 ladder203 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr204 ladder203 ladder204 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr205 ladder204 ladder205 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr206 ladder205 ladder206 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr207 ladder206 ladder207 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr208 ladder207 ladder208 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr209 ladder208 ladder209 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr210 ladder209 ladder210 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr211 ladder210 ladder211 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr212 ladder211 ladder212 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr213 ladder212 ladder213 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr214 ladder213 ladder214 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr215 ladder214 ladder215 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr216 ladder215 ladder216 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr217 ladder216 ladder217 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr218 ladder217 ladder218 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr219 ladder218 ladder219 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr220 ladder219 ladder220 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr221 ladder220 ladder221 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr222 ladder221 ladder222 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr223 ladder222 taplowerp vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr224 taplowerp ladder224 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr225 ladder224 ladder225 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr226 ladder225 ladder226 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr227 ladder226 tapupperp vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr228 tapupperp ladder228 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr229 ladder228 ladder229 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr230 ladder229 ladder230 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr231 ladder230 ladder231 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr232 ladder231 ladder232 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr233 ladder232 ladder233 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr234 ladder233 ladder234 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr235 ladder234 ladder235 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr236 ladder235 ladder236 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr237 ladder236 ladder237 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr238 ladder237 ladder238 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr239 ladder238 ladder239 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr240 ladder239 ladder240 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr241 ladder240 ladder241 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr242 ladder241 ladder242 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr243 ladder242 ladder243 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr244 ladder243 ladder244 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr245 ladder244 ladder245 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr246 ladder245 ladder246 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr247 ladder246 ladder247 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr248 ladder247 ladder248 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr249 ladder248 ladder249 vss sky130_fd_pr__res_high_po w=1.41 l=1.875
xr250 ladder249 refp vss sky130_fd_pr__res_high_po w=1.41 l=1.875

* auto-zero during reset
xdstrobe strobe strobed vdd vss driver

* step above the upper edge, and below the lower edge
xabove outp outn tapupperp tapuppern reset strobed above vbn vdd vss comparator
xbelow outn outp taplowern taplowerp reset strobed below vbn vdd vss comparator

* estimated wiring
cwreset reset vss 10f
cwstrobed strobed vss 10f
cwoutp outp vss 15f
cwoutn outn vss 15f
.ends
