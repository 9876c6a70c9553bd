* STATIC LOGIC PINS
.param threshold=10
vthr0 thr0_src 0 {dvdd*(threshold - 2*floor(threshold/2))}
vthr1 thr1_src 0 {dvdd*(floor(threshold/2) - 2*floor(threshold/4))}
vthr2 thr2_src 0 {dvdd*(floor(threshold/4) - 2*floor(threshold/8))}
vthr3 thr3_src 0 {dvdd*(floor(threshold/8) - 2*floor(threshold/16))}
vthr4 thr4_src 0 {dvdd*(floor(threshold/16) - 2*floor(threshold/32))}
vthr5 thr5_src 0 {dvdd*floor(threshold/32)}
rthr0 thr0_src thr0 10k
rthr1 thr1_src thr1 10k
rthr2 thr2_src thr2 10k
rthr3 thr3_src thr3 10k
rthr4 thr4_src thr4 10k
rthr5 thr5_src thr5 10k
vrstn rstn_src 0 pwl(0 0 500n 0 505n {dvdd})
rrstn rstn_src rstn 10k
