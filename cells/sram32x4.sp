.subckt sram32x4 CLK CE WE A4 A3 A2 A1 A0 D3 D2 D1 D0 TRIM2 TRIM1 TRIM0 Q3 Q2 Q1 Q0 VDD VSS

* TIMING AND DECODE
xcontrol CLK CE WE A0 LE PCHB EVAL SEL0 SEL1 WEN START VDD VSS control
xdecoder A4 A3 A2 A1 LE EVAL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS row_decoder
xsaedelay START TRIM2 TRIM1 TRIM0 SAE VDD VSS sae_delay

* ARRAY AND COLUMNS
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS sram_array
xprecharge BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 PCHB VDD precharge
xmux BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 SEL0 SEL1 DL0 DL1 DL2 DL3 DLB0 DLB1 DLB2 DLB3 VDD VSS column_mux

* DATA PATH
xwrite0 D0 LE WEN DL0 DLB0 VDD VSS write_driver
xwrite1 D1 LE WEN DL1 DLB1 VDD VSS write_driver
xwrite2 D2 LE WEN DL2 DLB2 VDD VSS write_driver
xwrite3 D3 LE WEN DL3 DLB3 VDD VSS write_driver
xsense0 DL0 DLB0 SAE SAO0 SAOB0 VDD VSS sense_amp
xsense1 DL1 DLB1 SAE SAO1 SAOB1 VDD VSS sense_amp
xsense2 DL2 DLB2 SAE SAO2 SAOB2 VDD VSS sense_amp
xsense3 DL3 DLB3 SAE SAO3 SAOB3 VDD VSS sense_amp
xout0 SAO0 SAOB0 SAE Q0 VDD VSS output_buffer
xout1 SAO1 SAOB1 SAE Q1 VDD VSS output_buffer
xout2 SAO2 SAOB2 SAE Q2 VDD VSS output_buffer
xout3 SAO3 SAOB3 SAE Q3 VDD VSS output_buffer

.ends sram32x4
