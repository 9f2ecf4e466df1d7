.subckt divider vdda vddd vss inp inn s_sel rst fb
xprescaler vdda vss inp inn mc prescaled_p prescaled_n prescaler
xcounter vddd vss prescaled_p prescaled_n s_sel rst mc fb counter
.ends divider
