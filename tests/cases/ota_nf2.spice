* ota with 4 + 4 pair devices of two fingers each, written in metres and upper case

.SUBCKT OTA VDD VSS INP INN OUTP OUTN VB VCM IB
XMP0 FP INP CS VB SKY130_FD_PR__PFET_01V8_LVT W = 8e-6 L = 0.6e-6 NF = 2 AS = 2.32e-12 AD = 1.16e-12 PS = 17.16e-6 PD = 8.58e-6
XMP1 FP INP CS VB SKY130_FD_PR__PFET_01V8_LVT W = 8e-6 L = 0.6e-6 NF = 2 AS = 2.32e-12 AD = 1.16e-12 PS = 17.16e-6 PD = 8.58e-6
XMP2 FP INP CS VB SKY130_FD_PR__PFET_01V8_LVT W = 8e-6 L = 0.6e-6 NF = 2 AS = 2.32e-12 AD = 1.16e-12 PS = 17.16e-6 PD = 8.58e-6
XMP3 FP INP CS VB SKY130_FD_PR__PFET_01V8_LVT W = 8e-6 L = 0.6e-6 NF = 2 AS = 2.32e-12 AD = 1.16e-12 PS = 17.16e-6 PD = 8.58e-6
XMN0 FN INN CS VB SKY130_FD_PR__PFET_01V8_LVT W = 8e-6 L = 0.6e-6 NF = 2 AS = 2.32e-12 AD = 1.16e-12 PS = 17.16e-6 PD = 8.58e-6
XMN1 FN INN CS VB SKY130_FD_PR__PFET_01V8_LVT W = 8e-6 L = 0.6e-6 NF = 2 AS = 2.32e-12 AD = 1.16e-12 PS = 17.16e-6 PD = 8.58e-6
XMN2 FN INN CS VB SKY130_FD_PR__PFET_01V8_LVT W = 8e-6 L = 0.6e-6 NF = 2 AS = 2.32e-12 AD = 1.16e-12 PS = 17.16e-6 PD = 8.58e-6
XMN3 FN INN CS VB SKY130_FD_PR__PFET_01V8_LVT W = 8e-6 L = 0.6e-6 NF = 2 AS = 2.32e-12 AD = 1.16e-12 PS = 17.16e-6 PD = 8.58e-6
XCC1 INP CS SKY130_FD_PR__CAP_MIM_M3_1 W = 5 L = 5
XCC2 INN CS SKY130_FD_PR__CAP_MIM_M3_1 W = 5 L = 5
.ENDS OTA
