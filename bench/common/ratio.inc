* subtraction network alone for the corner's C_sub/C_int: vi floats on 1 pF, the plate steps up, then vo steps down
xratio ratio_vi ratio_vo ratio_step ratio_b ratio_b_n 0 subnet
vratio_hold ratio_hold 0 0.5
cratio_hold ratio_vi ratio_hold 1p
rratio_hold ratio_vi ratio_hold 1t
vratio_vo ratio_vo 0 pwl(0 1.2 0.6u 1.2 0.8u 0.5)
vratio_step ratio_step 0 pwl(0 0 0.2u 0 0.4u 0.7)
vratio_b ratio_b 0 {vdd}
vratio_b_n ratio_b_n 0 0
