* The macro with both codes set by the bench. The nodes code_a and code_b
* carry the codes as voltages, and the code buffers run from vdd_logic, so a
* bench can keep their current out of the macro's.
.subckt macro_at_codes sig_a sig_b pd code_a code_b a_first b_first vdd vdd_logic vss
xcodes_a code_a tea0 tea1 tea2 tea3 tea4 tea5 tea6 tea7 toa0 toa1 toa2 toa3 toa4 toa5 toa6 toa7
+ tfa0 tfa1 tfa2 tfa3 tfa4 tfa5 tfa6 tfa7 vdd_logic vss codes
xcodes_b code_b teb0 teb1 teb2 teb3 teb4 teb5 teb6 teb7 tob0 tob1 tob2 tob3 tob4 tob5 tob6 tob7
+ tfb0 tfb1 tfb2 tfb3 tfb4 tfb5 tfb6 tfb7 vdd_logic vss codes
xmacro sig_a sig_b pd tea0 tea1 tea2 tea3 tea4 tea5 tea6 tea7 toa0 toa1 toa2 toa3 toa4 toa5 toa6
+ toa7 tfa0 tfa1 tfa2 tfa3 tfa4 tfa5 tfa6 tfa7 teb0 teb1 teb2 teb3 teb4 teb5 teb6 teb7 tob0 tob1
+ tob2 tob3 tob4 tob5 tob6 tob7 tfb0 tfb1 tfb2 tfb3 tfb4 tfb5 tfb6 tfb7 a_first b_first vdd vss
+ bigpico
.ends macro_at_codes
