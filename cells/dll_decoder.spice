* Fine-code decoder: rising-front detector and one-hot to binary encoder
.subckt dll_decoder s1 s2 s3 s4 s5 s6 s7 s8 code0 code1 code2 VDD VSS

.subckt dll_decoder_inv a y VDD VSS
xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends dll_decoder_inv

.subckt dll_decoder_nand2 a b y VDD VSS
xpa y a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb n b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dll_decoder_nand2

.subckt dll_decoder_nand4 a b c d y VDD VSS
xpa y a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc y c VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd y d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a n1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb n1 b n2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc n2 c n3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd n3 d VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dll_decoder_nand4

* COMPLEMENTS
xi1 s1 sb1 VDD VSS dll_decoder_inv
xi2 s2 sb2 VDD VSS dll_decoder_inv
xi3 s3 sb3 VDD VSS dll_decoder_inv
xi4 s4 sb4 VDD VSS dll_decoder_inv
xi5 s5 sb5 VDD VSS dll_decoder_inv
xi6 s6 sb6 VDD VSS dll_decoder_inv
xi7 s7 sb7 VDD VSS dll_decoder_inv
xi8 s8 sb8 VDD VSS dll_decoder_inv

* RISING FRONT
* hb_k is low where s_k is high and s_k+1 low. Tap 8 stands for tap 0 of the
* next period, so the front between taps 8 and 1 is code 0.
xh1 s1 sb2 hb1 VDD VSS dll_decoder_nand2
xh2 s2 sb3 hb2 VDD VSS dll_decoder_nand2
xh3 s3 sb4 hb3 VDD VSS dll_decoder_nand2
xh4 s4 sb5 hb4 VDD VSS dll_decoder_nand2
xh5 s5 sb6 hb5 VDD VSS dll_decoder_nand2
xh6 s6 sb7 hb6 VDD VSS dll_decoder_nand2
xh7 s7 sb8 hb7 VDD VSS dll_decoder_nand2
* hb0 is not encoded. It gives s8 and sb1 the same load as the other inputs.
xh0 s8 sb1 hb0 VDD VSS dll_decoder_nand2

* ENCODER
xe0 hb1 hb3 hb5 hb7 c0 VDD VSS dll_decoder_nand4
xe1 hb2 hb3 hb6 hb7 c1 VDD VSS dll_decoder_nand4
xe2 hb4 hb5 hb6 hb7 c2 VDD VSS dll_decoder_nand4

* OUTPUT BUFFERS
xo0a c0 c0b VDD VSS dll_decoder_inv
xpo0 code0 c0b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno0 code0 c0b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1a c1 c1b VDD VSS dll_decoder_inv
xpo1 code1 c1b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno1 code1 c1b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2a c2 c2b VDD VSS dll_decoder_inv
xpo2 code2 c2b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno2 code2 c2b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dll_decoder
