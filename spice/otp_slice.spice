* otp_slice: one column of Otptrim, the block that is drawn: 16 cells on one bit line, the clamp
* with column select and bleed, and the sense amplifier with its dummy clamp and range mirror.
* Cell r sits on word line WLr; AFr is its antifuse node (the oxide resistor is the bench's).
* No wire loads here: this is the schematic that the drawn slice is compared with (LVS), and the
* benches simulate the slice as extracted from its layout.
* Supply port VDDM, not VDD: see otp_core.spice (design note N4).
.subckt otp_slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AF0 AF1 AF2 AF3 AF4 AF5 AF6 AF7 AF8 AF9 AF10 AF11 AF12 AF13 AF14 AF15
+ WP VBT CSEL PARK VCLAMP VREFN VBLD RSEL PRE_N SAE LAT DOUT VDDM VSS
XC0 WL0 BL WP VBT AF0 VSS otp_cell
XC1 WL1 BL WP VBT AF1 VSS otp_cell
XC2 WL2 BL WP VBT AF2 VSS otp_cell
XC3 WL3 BL WP VBT AF3 VSS otp_cell
XC4 WL4 BL WP VBT AF4 VSS otp_cell
XC5 WL5 BL WP VBT AF5 VSS otp_cell
XC6 WL6 BL WP VBT AF6 VSS otp_cell
XC7 WL7 BL WP VBT AF7 VSS otp_cell
XC8 WL8 BL WP VBT AF8 VSS otp_cell
XC9 WL9 BL WP VBT AF9 VSS otp_cell
XC10 WL10 BL WP VBT AF10 VSS otp_cell
XC11 WL11 BL WP VBT AF11 VSS otp_cell
XC12 WL12 BL WP VBT AF12 VSS otp_cell
XC13 WL13 BL WP VBT AF13 VSS otp_cell
XC14 WL14 BL WP VBT AF14 VSS otp_cell
XC15 WL15 BL WP VBT AF15 VSS otp_cell
XCL BL CSEL VCLAMP SN PARK VBLD VSS otp_clamp
XSA SN VCLAMP VREFN RSEL PRE_N SAE LAT DOUT VDDM VSS otp_sa
.ends
