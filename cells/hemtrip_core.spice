* Hemtrip sense core: sense mirror and current comparator, the drawn part

.subckt hemtrip_core VDD VSS SNS X VCASN VBP VBN EN CMP
xmirror SNS X VCASN VSS hemtrip_mirror
xcomparator VDD VSS X VBP VBN EN CMP hemtrip_comparator
.ends hemtrip_core
