* Ideal sar10_cdac of C elements for the linearity bench: Cu = 10 fF and 3 Cu from each top plate to VSS
.subckt sar10_cdac TP TN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPS BPT LP1 LP2 LP3 LP4 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNS BNT LN1 LN2 LN3 LN4 VSS
CP8 TP BP8 160f
CP7 TP BP7 80f
CP6 TP BP6 40f
CP5 TP BP5 20f
CP4 TP BP4 10f
CPS TP BPS 10f
CPC TP LP1 20f
CPSH1 LP1 BP3 10f
CPSH2 LP2 BP2 10f
CPSH3 LP3 BP1 10f
CPSH4 LP4 BP0 10f
CPSE1 LP1 LP2 20f
CPSE2 LP2 LP3 20f
CPSE3 LP3 LP4 20f
CPT LP4 BPT 10f
CPP TP VSS 30f
CN8 TN BN8 160f
CN7 TN BN7 80f
CN6 TN BN6 40f
CN5 TN BN5 20f
CN4 TN BN4 10f
CNS TN BNS 10f
CNC TN LN1 20f
CNSH1 LN1 BN3 10f
CNSH2 LN2 BN2 10f
CNSH3 LN3 BN1 10f
CNSH4 LN4 BN0 10f
CNSE1 LN1 LN2 20f
CNSE2 LN2 LN3 20f
CNSE3 LN3 LN4 20f
CNT LN4 BNT 10f
CNP TN VSS 30f
.ends sar10_cdac
