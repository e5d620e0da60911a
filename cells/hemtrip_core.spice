* Hemtrip sense core: sense mirror and current comparator, the drawn part

.include hemtrip_mirror.spice
.include hemtrip_comparator.spice

.subckt hemtrip_core VDD VSS SNS X VCASN VBP VBN EN CMP
xmirror SNS X VCASN VSS hemtrip_mirror
xcomparator VDD VSS X VBP VBN EN CMP hemtrip_comparator
.ends hemtrip_core
