* The MP1 and MP3 row (MP1 MP1 MP3 MP1 MP1) and two l=16 VDD dummies as Magic
* extracted them from the layout of 12bbdd4, which listed every other finger
* of a shared diffusion with drain and source exchanged
X3 VDD__label0xt60 VDD__label0xt58 VDD__label0xt60 VDD__label0xt59 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=16
X24 VDD__label0xt49 d1__a_n8195_10007t22 s3__a_n5426_9024t0 VDD__label0xt38 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=16
X60 VDD__label0xt36 d1__a_n8195_10007t20 s1__a_n4995_10104t0 VDD__label0xt25 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=16
X74 s1__a_n4995_10104t1 d1__a_n8195_10007t24 VDD__label0xt47 VDD__label0xt45 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=16
X80 s1__a_n4995_10104t2 d1__a_n8195_10007t21 VDD__label0xt51 VDD__label0xt50 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=16
X83 VDD__label0xt65 VDD__label0xt64 VDD__label0xt65 VDD__label0xt59 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=16
X108 VDD__label0xt53 d1__a_n8195_10007t23 s1__a_n4995_10104t19 VDD__label0xt1 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=16
