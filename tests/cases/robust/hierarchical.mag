magic
tech sky130A
magscale 1 2
timestamp 0
use inpulse__c2latch_1 u1
timestamp 0
transform 1 0 0 0 1 0
box 0 0 828 544
<< metal1 >>
rect 0 -48 828 48
<< properties >>
string FIXED_BBOX 0 0 828 544
<< end >>
