* core: ccii and 5:8 gain mirror, the current amplifier

.subckt core Y X Z VBN VBP VCN VCP VDD VSS
xccii Y X ZN ZP VBN VBP VCN VCP VDD VSS ccii
xmirror ZN ZP Z VCN VCP VDD VSS gain_mirror
.ends core
