.subckt divider vdda vddd vss inp inn s_sel rst fb ckw
xprescaler vdda vss inp inn mc prescaled_p prescaled_n prescaler
xcounter vddd vss prescaled_p prescaled_n s_sel rst mc fb ckw counter
.ends divider
