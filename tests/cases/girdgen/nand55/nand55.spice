* nand55: a 55-input NAND, written by make_case.py beside it
.subckt nand55 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19 A20 A21 A22 A23 A24 A25 A26 A27 A28 A29 A30 A31 A32 A33 A34 A35 A36 A37 A38 A39 A40 A41 A42 A43 A44 A45 A46 A47 A48 A49 A50 A51 A52 A53 A54 Y VGND VNB VPB VPWR
XN0 Y A0 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 Y A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN1 N1 A1 N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN2 N2 A2 N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 Y A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN3 N3 A3 N4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 Y A3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN4 N4 A4 N5 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP4 Y A4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN5 N5 A5 N6 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP5 Y A5 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN6 N6 A6 N7 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP6 Y A6 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN7 N7 A7 N8 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP7 Y A7 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN8 N8 A8 N9 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP8 Y A8 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN9 N9 A9 N10 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP9 Y A9 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN10 N10 A10 N11 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP10 Y A10 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN11 N11 A11 N12 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP11 Y A11 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN12 N12 A12 N13 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP12 Y A12 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN13 N13 A13 N14 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP13 Y A13 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN14 N14 A14 N15 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP14 Y A14 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN15 N15 A15 N16 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP15 Y A15 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN16 N16 A16 N17 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP16 Y A16 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN17 N17 A17 N18 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP17 Y A17 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN18 N18 A18 N19 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP18 Y A18 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN19 N19 A19 N20 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP19 Y A19 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN20 N20 A20 N21 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP20 Y A20 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN21 N21 A21 N22 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP21 Y A21 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN22 N22 A22 N23 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP22 Y A22 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN23 N23 A23 N24 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP23 Y A23 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN24 N24 A24 N25 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP24 Y A24 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN25 N25 A25 N26 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP25 Y A25 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN26 N26 A26 N27 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP26 Y A26 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN27 N27 A27 N28 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP27 Y A27 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN28 N28 A28 N29 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP28 Y A28 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN29 N29 A29 N30 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP29 Y A29 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN30 N30 A30 N31 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP30 Y A30 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN31 N31 A31 N32 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP31 Y A31 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN32 N32 A32 N33 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP32 Y A32 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN33 N33 A33 N34 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP33 Y A33 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN34 N34 A34 N35 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP34 Y A34 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN35 N35 A35 N36 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP35 Y A35 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN36 N36 A36 N37 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP36 Y A36 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN37 N37 A37 N38 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP37 Y A37 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN38 N38 A38 N39 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP38 Y A38 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN39 N39 A39 N40 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP39 Y A39 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN40 N40 A40 N41 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP40 Y A40 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN41 N41 A41 N42 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP41 Y A41 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN42 N42 A42 N43 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP42 Y A42 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN43 N43 A43 N44 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP43 Y A43 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN44 N44 A44 N45 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP44 Y A44 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN45 N45 A45 N46 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP45 Y A45 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN46 N46 A46 N47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP46 Y A46 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN47 N47 A47 N48 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP47 Y A47 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN48 N48 A48 N49 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP48 Y A48 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN49 N49 A49 N50 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP49 Y A49 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN50 N50 A50 N51 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP50 Y A50 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN51 N51 A51 N52 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP51 Y A51 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN52 N52 A52 N53 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP52 Y A52 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN53 N53 A53 N54 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP53 Y A53 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN54 N54 A54 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP54 Y A54 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
