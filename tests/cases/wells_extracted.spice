* lpf5, extracted by Magic: the small cell of wells_cases.py
.subckt lpf5 VDD VSS INP INN OUTP OUTN VCM SLEEP IBIAS
R0 INP xap 100
R1 xap xap__w_n9999_n9999t1 2.5
R2 INN yap 100
R3 yap__w_n9999_2001t3 yap 2.5
R4 xan VSS 100
R5 xbp VSS 100
R6 xbn VSS 100
R7 OUTP VSS 100
R8 OUTN VSS 100
R9 yan VSS 100
R10 ybp VSS 100
R11 ybn VSS 100
R12 vint VDD 100
R13 ct1__w_n9999_12001t2 VDD 100
R14 ct1__w_n9999_12001t2 ct1__w_n9999_12001t5 2.5
R15 ybp ybp__a_n1_n1t1 2.5
C0 xbp xbn 1e-15
X0 VSS ybp__a_n1_n1t1 VSS VSS sg13_hv_pmos w=1u l=0.5u
.ends lpf5
