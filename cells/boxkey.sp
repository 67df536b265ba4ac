* boxkey: current-mode sallen-key lowpass biquad

.subckt boxkey IN OUT VCM EN VDD VSS
xbias VDD VSS VBN VBP VCN VCP bias
xcore VCM X Z VBN VBP VCN VCP VDD VSS core
xnet IN X N1 Z VCM VSS rc_net
xbuf N1 OUT VBN VBP VDD VSS buffer
xservo OUT VCM Z EN VBN VBP VCN VCP VDD VSS servo
.ends boxkey
