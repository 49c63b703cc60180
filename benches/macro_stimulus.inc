* typed out by scripts/gen_stimulus.py from measure/pattern.py; do not edit
* macro sequence: 141 cycles, ends at 1410.0 ns
VCLK CLK_drive 0 PWL(
+ 0.000n {vdd} 5.000n {vdd} 5.100n 0 10.000n 0 10.100n {vdd} 15.000n {vdd}
+ 15.100n 0 20.000n 0 20.100n {vdd} 25.000n {vdd} 25.100n 0 30.000n 0
+ 30.100n {vdd} 35.000n {vdd} 35.100n 0 40.000n 0 40.100n {vdd} 45.000n {vdd}
+ 45.100n 0 50.000n 0 50.100n {vdd} 55.000n {vdd} 55.100n 0 60.000n 0
+ 60.100n {vdd} 65.000n {vdd} 65.100n 0 70.000n 0 70.100n {vdd} 75.000n {vdd}
+ 75.100n 0 80.000n 0 80.100n {vdd} 85.000n {vdd} 85.100n 0 90.000n 0
+ 90.100n {vdd} 95.000n {vdd} 95.100n 0 100.000n 0 100.100n {vdd} 105.000n {vdd}
+ 105.100n 0 110.000n 0 110.100n {vdd} 115.000n {vdd} 115.100n 0 120.000n 0
+ 120.100n {vdd} 125.000n {vdd} 125.100n 0 130.000n 0 130.100n {vdd} 135.000n {vdd}
+ 135.100n 0 140.000n 0 140.100n {vdd} 145.000n {vdd} 145.100n 0 150.000n 0
+ 150.100n {vdd} 155.000n {vdd} 155.100n 0 160.000n 0 160.100n {vdd} 165.000n {vdd}
+ 165.100n 0 170.000n 0 170.100n {vdd} 175.000n {vdd} 175.100n 0 180.000n 0
+ 180.100n {vdd} 185.000n {vdd} 185.100n 0 190.000n 0 190.100n {vdd} 195.000n {vdd}
+ 195.100n 0 200.000n 0 200.100n {vdd} 205.000n {vdd} 205.100n 0 210.000n 0
+ 210.100n {vdd} 215.000n {vdd} 215.100n 0 220.000n 0 220.100n {vdd} 225.000n {vdd}
+ 225.100n 0 230.000n 0 230.100n {vdd} 235.000n {vdd} 235.100n 0 240.000n 0
+ 240.100n {vdd} 245.000n {vdd} 245.100n 0 250.000n 0 250.100n {vdd} 255.000n {vdd}
+ 255.100n 0 260.000n 0 260.100n {vdd} 265.000n {vdd} 265.100n 0 270.000n 0
+ 270.100n {vdd} 275.000n {vdd} 275.100n 0 280.000n 0 280.100n {vdd} 285.000n {vdd}
+ 285.100n 0 290.000n 0 290.100n {vdd} 295.000n {vdd} 295.100n 0 300.000n 0
+ 300.100n {vdd} 305.000n {vdd} 305.100n 0 310.000n 0 310.100n {vdd} 315.000n {vdd}
+ 315.100n 0 320.000n 0 320.100n {vdd} 325.000n {vdd} 325.100n 0 330.000n 0
+ 330.100n {vdd} 335.000n {vdd} 335.100n 0 340.000n 0 340.100n {vdd} 345.000n {vdd}
+ 345.100n 0 350.000n 0 350.100n {vdd} 355.000n {vdd} 355.100n 0 360.000n 0
+ 360.100n {vdd} 365.000n {vdd} 365.100n 0 370.000n 0 370.100n {vdd} 375.000n {vdd}
+ 375.100n 0 380.000n 0 380.100n {vdd} 385.000n {vdd} 385.100n 0 390.000n 0
+ 390.100n {vdd} 395.000n {vdd} 395.100n 0 400.000n 0 400.100n {vdd} 405.000n {vdd}
+ 405.100n 0 410.000n 0 410.100n {vdd} 415.000n {vdd} 415.100n 0 420.000n 0
+ 420.100n {vdd} 425.000n {vdd} 425.100n 0 430.000n 0 430.100n {vdd} 435.000n {vdd}
+ 435.100n 0 440.000n 0 440.100n {vdd} 445.000n {vdd} 445.100n 0 450.000n 0
+ 450.100n {vdd} 455.000n {vdd} 455.100n 0 460.000n 0 460.100n {vdd} 465.000n {vdd}
+ 465.100n 0 470.000n 0 470.100n {vdd} 475.000n {vdd} 475.100n 0 480.000n 0
+ 480.100n {vdd} 485.000n {vdd} 485.100n 0 490.000n 0 490.100n {vdd} 495.000n {vdd}
+ 495.100n 0 500.000n 0 500.100n {vdd} 505.000n {vdd} 505.100n 0 510.000n 0
+ 510.100n {vdd} 515.000n {vdd} 515.100n 0 520.000n 0 520.100n {vdd} 525.000n {vdd}
+ 525.100n 0 530.000n 0 530.100n {vdd} 535.000n {vdd} 535.100n 0 540.000n 0
+ 540.100n {vdd} 545.000n {vdd} 545.100n 0 550.000n 0 550.100n {vdd} 555.000n {vdd}
+ 555.100n 0 560.000n 0 560.100n {vdd} 565.000n {vdd} 565.100n 0 570.000n 0
+ 570.100n {vdd} 575.000n {vdd} 575.100n 0 580.000n 0 580.100n {vdd} 585.000n {vdd}
+ 585.100n 0 590.000n 0 590.100n {vdd} 595.000n {vdd} 595.100n 0 600.000n 0
+ 600.100n {vdd} 605.000n {vdd} 605.100n 0 610.000n 0 610.100n {vdd} 615.000n {vdd}
+ 615.100n 0 620.000n 0 620.100n {vdd} 625.000n {vdd} 625.100n 0 630.000n 0
+ 630.100n {vdd} 635.000n {vdd} 635.100n 0 640.000n 0 640.100n {vdd} 645.000n {vdd}
+ 645.100n 0 650.000n 0 650.100n {vdd} 655.000n {vdd} 655.100n 0 660.000n 0
+ 660.100n {vdd} 665.000n {vdd} 665.100n 0 670.000n 0 670.100n {vdd} 675.000n {vdd}
+ 675.100n 0 680.000n 0 680.100n {vdd} 685.000n {vdd} 685.100n 0 690.000n 0
+ 690.100n {vdd} 695.000n {vdd} 695.100n 0 700.000n 0 700.100n {vdd} 705.000n {vdd}
+ 705.100n 0 710.000n 0 710.100n {vdd} 715.000n {vdd} 715.100n 0 720.000n 0
+ 720.100n {vdd} 725.000n {vdd} 725.100n 0 730.000n 0 730.100n {vdd} 735.000n {vdd}
+ 735.100n 0 740.000n 0 740.100n {vdd} 745.000n {vdd} 745.100n 0 750.000n 0
+ 750.100n {vdd} 755.000n {vdd} 755.100n 0 760.000n 0 760.100n {vdd} 765.000n {vdd}
+ 765.100n 0 770.000n 0 770.100n {vdd} 775.000n {vdd} 775.100n 0 780.000n 0
+ 780.100n {vdd} 785.000n {vdd} 785.100n 0 790.000n 0 790.100n {vdd} 795.000n {vdd}
+ 795.100n 0 800.000n 0 800.100n {vdd} 805.000n {vdd} 805.100n 0 810.000n 0
+ 810.100n {vdd} 815.000n {vdd} 815.100n 0 820.000n 0 820.100n {vdd} 825.000n {vdd}
+ 825.100n 0 830.000n 0 830.100n {vdd} 835.000n {vdd} 835.100n 0 840.000n 0
+ 840.100n {vdd} 845.000n {vdd} 845.100n 0 850.000n 0 850.100n {vdd} 855.000n {vdd}
+ 855.100n 0 860.000n 0 860.100n {vdd} 865.000n {vdd} 865.100n 0 870.000n 0
+ 870.100n {vdd} 875.000n {vdd} 875.100n 0 880.000n 0 880.100n {vdd} 885.000n {vdd}
+ 885.100n 0 890.000n 0 890.100n {vdd} 895.000n {vdd} 895.100n 0 900.000n 0
+ 900.100n {vdd} 905.000n {vdd} 905.100n 0 910.000n 0 910.100n {vdd} 915.000n {vdd}
+ 915.100n 0 920.000n 0 920.100n {vdd} 925.000n {vdd} 925.100n 0 930.000n 0
+ 930.100n {vdd} 935.000n {vdd} 935.100n 0 940.000n 0 940.100n {vdd} 945.000n {vdd}
+ 945.100n 0 950.000n 0 950.100n {vdd} 955.000n {vdd} 955.100n 0 960.000n 0
+ 960.100n {vdd} 965.000n {vdd} 965.100n 0 970.000n 0 970.100n {vdd} 975.000n {vdd}
+ 975.100n 0 980.000n 0 980.100n {vdd} 985.000n {vdd} 985.100n 0 990.000n 0
+ 990.100n {vdd} 995.000n {vdd} 995.100n 0 1000.000n 0 1000.100n {vdd} 1005.000n {vdd}
+ 1005.100n 0 1010.000n 0 1010.100n {vdd} 1015.000n {vdd} 1015.100n 0 1020.000n 0
+ 1020.100n {vdd} 1025.000n {vdd} 1025.100n 0 1030.000n 0 1030.100n {vdd} 1035.000n {vdd}
+ 1035.100n 0 1040.000n 0 1040.100n {vdd} 1045.000n {vdd} 1045.100n 0 1050.000n 0
+ 1050.100n {vdd} 1055.000n {vdd} 1055.100n 0 1060.000n 0 1060.100n {vdd} 1065.000n {vdd}
+ 1065.100n 0 1070.000n 0 1070.100n {vdd} 1075.000n {vdd} 1075.100n 0 1080.000n 0
+ 1080.100n {vdd} 1085.000n {vdd} 1085.100n 0 1090.000n 0 1090.100n {vdd} 1095.000n {vdd}
+ 1095.100n 0 1100.000n 0 1100.100n {vdd} 1105.000n {vdd} 1105.100n 0 1110.000n 0
+ 1110.100n {vdd} 1115.000n {vdd} 1115.100n 0 1120.000n 0 1120.100n {vdd} 1125.000n {vdd}
+ 1125.100n 0 1130.000n 0 1130.100n {vdd} 1135.000n {vdd} 1135.100n 0 1140.000n 0
+ 1140.100n {vdd} 1145.000n {vdd} 1145.100n 0 1150.000n 0 1150.100n {vdd} 1155.000n {vdd}
+ 1155.100n 0 1160.000n 0 1160.100n {vdd} 1165.000n {vdd} 1165.100n 0 1170.000n 0
+ 1170.100n {vdd} 1175.000n {vdd} 1175.100n 0 1180.000n 0 1180.100n {vdd} 1185.000n {vdd}
+ 1185.100n 0 1190.000n 0 1190.100n {vdd} 1195.000n {vdd} 1195.100n 0 1200.000n 0
+ 1200.100n {vdd} 1205.000n {vdd} 1205.100n 0 1210.000n 0 1210.100n {vdd} 1215.000n {vdd}
+ 1215.100n 0 1220.000n 0 1220.100n {vdd} 1225.000n {vdd} 1225.100n 0 1230.000n 0
+ 1230.100n {vdd} 1235.000n {vdd} 1235.100n 0 1240.000n 0 1240.100n {vdd} 1245.000n {vdd}
+ 1245.100n 0 1250.000n 0 1250.100n {vdd} 1255.000n {vdd} 1255.100n 0 1260.000n 0
+ 1260.100n {vdd} 1265.000n {vdd} 1265.100n 0 1270.000n 0 1270.100n {vdd} 1275.000n {vdd}
+ 1275.100n 0 1280.000n 0 1280.100n {vdd} 1285.000n {vdd} 1285.100n 0 1290.000n 0
+ 1290.100n {vdd} 1295.000n {vdd} 1295.100n 0 1300.000n 0 1300.100n {vdd} 1305.000n {vdd}
+ 1305.100n 0 1310.000n 0 1310.100n {vdd} 1315.000n {vdd} 1315.100n 0 1320.000n 0
+ 1320.100n {vdd} 1325.000n {vdd} 1325.100n 0 1330.000n 0 1330.100n {vdd} 1335.000n {vdd}
+ 1335.100n 0 1340.000n 0 1340.100n {vdd} 1345.000n {vdd} 1345.100n 0 1350.000n 0
+ 1350.100n {vdd} 1355.000n {vdd} 1355.100n 0 1360.000n 0 1360.100n {vdd} 1365.000n {vdd}
+ 1365.100n 0 1370.000n 0 1370.100n {vdd} 1375.000n {vdd} 1375.100n 0 1380.000n 0
+ 1380.100n {vdd} 1385.000n {vdd} 1385.100n 0 1390.000n 0 1390.100n {vdd} 1395.000n {vdd}
+ 1395.100n 0 1400.000n 0 1400.100n {vdd} 1405.000n {vdd} 1405.100n 0
+ )
RCLK CLK_drive CLK 200
VCE CE_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 1350.000n {vdd} 1350.100n 0 1360.000n 0
+ 1360.100n {vdd}
+ )
RCE CE_drive CE 200
VWE WE_drive 0 PWL(
+ 0.000n {vdd} 330.000n {vdd} 330.100n 0 340.000n 0 340.100n {vdd} 350.000n {vdd}
+ 350.100n 0 360.000n 0 360.100n {vdd} 370.000n {vdd} 370.100n 0 380.000n 0
+ 380.100n {vdd} 390.000n {vdd} 390.100n 0 400.000n 0 400.100n {vdd} 410.000n {vdd}
+ 410.100n 0 420.000n 0 420.100n {vdd} 430.000n {vdd} 430.100n 0 440.000n 0
+ 440.100n {vdd} 450.000n {vdd} 450.100n 0 460.000n 0 460.100n {vdd} 470.000n {vdd}
+ 470.100n 0 480.000n 0 480.100n {vdd} 490.000n {vdd} 490.100n 0 500.000n 0
+ 500.100n {vdd} 510.000n {vdd} 510.100n 0 520.000n 0 520.100n {vdd} 530.000n {vdd}
+ 530.100n 0 540.000n 0 540.100n {vdd} 550.000n {vdd} 550.100n 0 560.000n 0
+ 560.100n {vdd} 570.000n {vdd} 570.100n 0 580.000n 0 580.100n {vdd} 590.000n {vdd}
+ 590.100n 0 600.000n 0 600.100n {vdd} 610.000n {vdd} 610.100n 0 620.000n 0
+ 620.100n {vdd} 630.000n {vdd} 630.100n 0 640.000n 0 640.100n {vdd} 650.000n {vdd}
+ 650.100n 0 660.000n 0 660.100n {vdd} 670.000n {vdd} 670.100n 0 680.000n 0
+ 680.100n {vdd} 690.000n {vdd} 690.100n 0 700.000n 0 700.100n {vdd} 710.000n {vdd}
+ 710.100n 0 720.000n 0 720.100n {vdd} 730.000n {vdd} 730.100n 0 740.000n 0
+ 740.100n {vdd} 750.000n {vdd} 750.100n 0 760.000n 0 760.100n {vdd} 770.000n {vdd}
+ 770.100n 0 780.000n 0 780.100n {vdd} 790.000n {vdd} 790.100n 0 800.000n 0
+ 800.100n {vdd} 810.000n {vdd} 810.100n 0 820.000n 0 820.100n {vdd} 830.000n {vdd}
+ 830.100n 0 840.000n 0 840.100n {vdd} 850.000n {vdd} 850.100n 0 860.000n 0
+ 860.100n {vdd} 870.000n {vdd} 870.100n 0 880.000n 0 880.100n {vdd} 890.000n {vdd}
+ 890.100n 0 900.000n 0 900.100n {vdd} 910.000n {vdd} 910.100n 0 920.000n 0
+ 920.100n {vdd} 930.000n {vdd} 930.100n 0 940.000n 0 940.100n {vdd} 950.000n {vdd}
+ 950.100n 0 960.000n 0 960.100n {vdd} 970.000n {vdd} 970.100n 0 1290.000n 0
+ 1290.100n {vdd} 1330.000n {vdd} 1330.100n 0 1340.000n 0 1340.100n {vdd} 1360.000n {vdd}
+ 1360.100n 0
+ )
RWE WE_drive WE 200
VA0 A0_drive 0 PWL(
+ 0.000n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0
+ 40.100n {vdd} 50.000n {vdd} 50.100n 0 60.000n 0 60.100n {vdd} 70.000n {vdd}
+ 70.100n 0 80.000n 0 80.100n {vdd} 90.000n {vdd} 90.100n 0 100.000n 0
+ 100.100n {vdd} 110.000n {vdd} 110.100n 0 120.000n 0 120.100n {vdd} 130.000n {vdd}
+ 130.100n 0 140.000n 0 140.100n {vdd} 150.000n {vdd} 150.100n 0 160.000n 0
+ 160.100n {vdd} 170.000n {vdd} 170.100n 0 180.000n 0 180.100n {vdd} 190.000n {vdd}
+ 190.100n 0 200.000n 0 200.100n {vdd} 210.000n {vdd} 210.100n 0 220.000n 0
+ 220.100n {vdd} 230.000n {vdd} 230.100n 0 240.000n 0 240.100n {vdd} 250.000n {vdd}
+ 250.100n 0 260.000n 0 260.100n {vdd} 270.000n {vdd} 270.100n 0 280.000n 0
+ 280.100n {vdd} 290.000n {vdd} 290.100n 0 300.000n 0 300.100n {vdd} 310.000n {vdd}
+ 310.100n 0 320.000n 0 320.100n {vdd} 330.000n {vdd} 330.100n 0 350.000n 0
+ 350.100n {vdd} 370.000n {vdd} 370.100n 0 390.000n 0 390.100n {vdd} 410.000n {vdd}
+ 410.100n 0 430.000n 0 430.100n {vdd} 450.000n {vdd} 450.100n 0 470.000n 0
+ 470.100n {vdd} 490.000n {vdd} 490.100n 0 510.000n 0 510.100n {vdd} 530.000n {vdd}
+ 530.100n 0 550.000n 0 550.100n {vdd} 570.000n {vdd} 570.100n 0 590.000n 0
+ 590.100n {vdd} 610.000n {vdd} 610.100n 0 630.000n 0 630.100n {vdd} 650.000n {vdd}
+ 650.100n 0 670.000n 0 670.100n {vdd} 690.000n {vdd} 690.100n 0 710.000n 0
+ 710.100n {vdd} 730.000n {vdd} 730.100n 0 750.000n 0 750.100n {vdd} 770.000n {vdd}
+ 770.100n 0 790.000n 0 790.100n {vdd} 810.000n {vdd} 810.100n 0 830.000n 0
+ 830.100n {vdd} 850.000n {vdd} 850.100n 0 870.000n 0 870.100n {vdd} 890.000n {vdd}
+ 890.100n 0 910.000n 0 910.100n {vdd} 930.000n {vdd} 930.100n 0 950.000n 0
+ 950.100n {vdd} 970.000n {vdd} 970.100n 0 980.000n 0 980.100n {vdd} 990.000n {vdd}
+ 990.100n 0 1000.000n 0 1000.100n {vdd} 1010.000n {vdd} 1010.100n 0 1020.000n 0
+ 1020.100n {vdd} 1030.000n {vdd} 1030.100n 0 1040.000n 0 1040.100n {vdd} 1050.000n {vdd}
+ 1050.100n 0 1060.000n 0 1060.100n {vdd} 1070.000n {vdd} 1070.100n 0 1080.000n 0
+ 1080.100n {vdd} 1090.000n {vdd} 1090.100n 0 1100.000n 0 1100.100n {vdd} 1110.000n {vdd}
+ 1110.100n 0 1120.000n 0 1120.100n {vdd} 1130.000n {vdd} 1130.100n 0 1140.000n 0
+ 1140.100n {vdd} 1150.000n {vdd} 1150.100n 0 1160.000n 0 1160.100n {vdd} 1170.000n {vdd}
+ 1170.100n 0 1180.000n 0 1180.100n {vdd} 1190.000n {vdd} 1190.100n 0 1200.000n 0
+ 1200.100n {vdd} 1210.000n {vdd} 1210.100n 0 1220.000n 0 1220.100n {vdd} 1230.000n {vdd}
+ 1230.100n 0 1240.000n 0 1240.100n {vdd} 1250.000n {vdd} 1250.100n 0 1260.000n 0
+ 1260.100n {vdd} 1270.000n {vdd} 1270.100n 0 1280.000n 0 1280.100n {vdd} 1300.000n {vdd}
+ 1300.100n 0 1320.000n 0 1320.100n {vdd} 1340.000n {vdd} 1340.100n 0 1360.000n 0
+ 1360.100n {vdd} 1370.000n {vdd} 1370.100n 0 1390.000n 0 1390.100n {vdd} 1400.000n {vdd}
+ 1400.100n 0
+ )
RA0 A0_drive A0 200
VA1 A1_drive 0 PWL(
+ 0.000n 0 30.000n 0 30.100n {vdd} 50.000n {vdd} 50.100n 0 70.000n 0
+ 70.100n {vdd} 90.000n {vdd} 90.100n 0 110.000n 0 110.100n {vdd} 130.000n {vdd}
+ 130.100n 0 150.000n 0 150.100n {vdd} 170.000n {vdd} 170.100n 0 190.000n 0
+ 190.100n {vdd} 210.000n {vdd} 210.100n 0 230.000n 0 230.100n {vdd} 250.000n {vdd}
+ 250.100n 0 270.000n 0 270.100n {vdd} 290.000n {vdd} 290.100n 0 310.000n 0
+ 310.100n {vdd} 330.000n {vdd} 330.100n 0 370.000n 0 370.100n {vdd} 410.000n {vdd}
+ 410.100n 0 450.000n 0 450.100n {vdd} 490.000n {vdd} 490.100n 0 530.000n 0
+ 530.100n {vdd} 570.000n {vdd} 570.100n 0 610.000n 0 610.100n {vdd} 650.000n {vdd}
+ 650.100n 0 690.000n 0 690.100n {vdd} 730.000n {vdd} 730.100n 0 770.000n 0
+ 770.100n {vdd} 810.000n {vdd} 810.100n 0 850.000n 0 850.100n {vdd} 890.000n {vdd}
+ 890.100n 0 930.000n 0 930.100n {vdd} 970.000n {vdd} 970.100n 0 990.000n 0
+ 990.100n {vdd} 1010.000n {vdd} 1010.100n 0 1030.000n 0 1030.100n {vdd} 1050.000n {vdd}
+ 1050.100n 0 1070.000n 0 1070.100n {vdd} 1090.000n {vdd} 1090.100n 0 1110.000n 0
+ 1110.100n {vdd} 1130.000n {vdd} 1130.100n 0 1150.000n 0 1150.100n {vdd} 1170.000n {vdd}
+ 1170.100n 0 1190.000n 0 1190.100n {vdd} 1210.000n {vdd} 1210.100n 0 1230.000n 0
+ 1230.100n {vdd} 1250.000n {vdd} 1250.100n 0 1270.000n 0 1270.100n {vdd} 1290.000n {vdd}
+ 1290.100n 0 1300.000n 0 1300.100n {vdd} 1310.000n {vdd} 1310.100n 0 1320.000n 0
+ 1320.100n {vdd} 1330.000n {vdd} 1330.100n 0 1340.000n 0 1340.100n {vdd} 1360.000n {vdd}
+ 1360.100n 0 1370.000n 0 1370.100n {vdd} 1380.000n {vdd} 1380.100n 0 1390.000n 0
+ 1390.100n {vdd}
+ )
RA1 A1_drive A1 200
VA2 A2_drive 0 PWL(
+ 0.000n 0 50.000n 0 50.100n {vdd} 90.000n {vdd} 90.100n 0 130.000n 0
+ 130.100n {vdd} 170.000n {vdd} 170.100n 0 210.000n 0 210.100n {vdd} 250.000n {vdd}
+ 250.100n 0 290.000n 0 290.100n {vdd} 330.000n {vdd} 330.100n 0 410.000n 0
+ 410.100n {vdd} 490.000n {vdd} 490.100n 0 570.000n 0 570.100n {vdd} 650.000n {vdd}
+ 650.100n 0 730.000n 0 730.100n {vdd} 810.000n {vdd} 810.100n 0 890.000n 0
+ 890.100n {vdd} 970.000n {vdd} 970.100n 0 1010.000n 0 1010.100n {vdd} 1050.000n {vdd}
+ 1050.100n 0 1090.000n 0 1090.100n {vdd} 1130.000n {vdd} 1130.100n 0 1170.000n 0
+ 1170.100n {vdd} 1210.000n {vdd} 1210.100n 0 1250.000n 0 1250.100n {vdd} 1300.000n {vdd}
+ 1300.100n 0 1310.000n 0 1310.100n {vdd} 1330.000n {vdd} 1330.100n 0 1340.000n 0
+ 1340.100n {vdd} 1350.000n {vdd} 1350.100n 0 1360.000n 0 1360.100n {vdd} 1370.000n {vdd}
+ 1370.100n 0 1380.000n 0 1380.100n {vdd}
+ )
RA2 A2_drive A2 200
VA3 A3_drive 0 PWL(
+ 0.000n 0 90.000n 0 90.100n {vdd} 170.000n {vdd} 170.100n 0 250.000n 0
+ 250.100n {vdd} 330.000n {vdd} 330.100n 0 490.000n 0 490.100n {vdd} 650.000n {vdd}
+ 650.100n 0 810.000n 0 810.100n {vdd} 970.000n {vdd} 970.100n 0 1050.000n 0
+ 1050.100n {vdd} 1130.000n {vdd} 1130.100n 0 1210.000n 0 1210.100n {vdd} 1290.000n {vdd}
+ 1290.100n 0 1300.000n 0 1300.100n {vdd} 1310.000n {vdd} 1310.100n 0 1320.000n 0
+ 1320.100n {vdd} 1330.000n {vdd} 1330.100n 0 1350.000n 0 1350.100n {vdd} 1360.000n {vdd}
+ 1360.100n 0 1370.000n 0 1370.100n {vdd} 1380.000n {vdd} 1380.100n 0 1390.000n 0
+ 1390.100n {vdd} 1400.000n {vdd} 1400.100n 0
+ )
RA3 A3_drive A3 200
VA4 A4_drive 0 PWL(
+ 0.000n 0 170.000n 0 170.100n {vdd} 330.000n {vdd} 330.100n 0 650.000n 0
+ 650.100n {vdd} 970.000n {vdd} 970.100n 0 1130.000n 0 1130.100n {vdd} 1290.000n {vdd}
+ 1290.100n 0 1310.000n 0 1310.100n {vdd} 1330.000n {vdd} 1330.100n 0 1380.000n 0
+ 1380.100n {vdd} 1400.000n {vdd} 1400.100n 0
+ )
RA4 A4_drive A4 200
VD0 D0_drive 0 PWL(
+ 0.000n 0 20.000n 0 20.100n {vdd} 40.000n {vdd} 40.100n 0 60.000n 0
+ 60.100n {vdd} 80.000n {vdd} 80.100n 0 100.000n 0 100.100n {vdd} 120.000n {vdd}
+ 120.100n 0 140.000n 0 140.100n {vdd} 160.000n {vdd} 160.100n 0 180.000n 0
+ 180.100n {vdd} 200.000n {vdd} 200.100n 0 220.000n 0 220.100n {vdd} 240.000n {vdd}
+ 240.100n 0 260.000n 0 260.100n {vdd} 280.000n {vdd} 280.100n 0 300.000n 0
+ 300.100n {vdd} 320.000n {vdd} 320.100n 0 330.000n 0 330.100n {vdd} 350.000n {vdd}
+ 350.100n 0 390.000n 0 390.100n {vdd} 430.000n {vdd} 430.100n 0 470.000n 0
+ 470.100n {vdd} 510.000n {vdd} 510.100n 0 550.000n 0 550.100n {vdd} 590.000n {vdd}
+ 590.100n 0 630.000n 0 630.100n {vdd} 670.000n {vdd} 670.100n 0 710.000n 0
+ 710.100n {vdd} 750.000n {vdd} 750.100n 0 790.000n 0 790.100n {vdd} 830.000n {vdd}
+ 830.100n 0 870.000n 0 870.100n {vdd} 910.000n {vdd} 910.100n 0 950.000n 0
+ 950.100n {vdd} 970.000n {vdd} 970.100n 0 980.000n 0 980.100n {vdd} 1000.000n {vdd}
+ 1000.100n 0 1020.000n 0 1020.100n {vdd} 1040.000n {vdd} 1040.100n 0 1060.000n 0
+ 1060.100n {vdd} 1080.000n {vdd} 1080.100n 0 1100.000n 0 1100.100n {vdd} 1120.000n {vdd}
+ 1120.100n 0 1140.000n 0 1140.100n {vdd} 1160.000n {vdd} 1160.100n 0 1180.000n 0
+ 1180.100n {vdd} 1200.000n {vdd} 1200.100n 0 1220.000n 0 1220.100n {vdd} 1240.000n {vdd}
+ 1240.100n 0 1260.000n 0 1260.100n {vdd} 1280.000n {vdd} 1280.100n 0 1290.000n 0
+ 1290.100n {vdd} 1300.000n {vdd} 1300.100n 0 1330.000n 0 1330.100n {vdd} 1360.000n {vdd}
+ 1360.100n 0 1370.000n 0 1370.100n {vdd} 1400.000n {vdd} 1400.100n 0
+ )
RD0 D0_drive D0 200
VD1 D1_drive 0 PWL(
+ 0.000n 0 20.000n 0 20.100n {vdd} 40.000n {vdd} 40.100n 0 60.000n 0
+ 60.100n {vdd} 80.000n {vdd} 80.100n 0 100.000n 0 100.100n {vdd} 120.000n {vdd}
+ 120.100n 0 140.000n 0 140.100n {vdd} 160.000n {vdd} 160.100n 0 180.000n 0
+ 180.100n {vdd} 200.000n {vdd} 200.100n 0 220.000n 0 220.100n {vdd} 240.000n {vdd}
+ 240.100n 0 260.000n 0 260.100n {vdd} 280.000n {vdd} 280.100n 0 300.000n 0
+ 300.100n {vdd} 320.000n {vdd} 320.100n 0 330.000n 0 330.100n {vdd} 350.000n {vdd}
+ 350.100n 0 390.000n 0 390.100n {vdd} 430.000n {vdd} 430.100n 0 470.000n 0
+ 470.100n {vdd} 510.000n {vdd} 510.100n 0 550.000n 0 550.100n {vdd} 590.000n {vdd}
+ 590.100n 0 630.000n 0 630.100n {vdd} 670.000n {vdd} 670.100n 0 710.000n 0
+ 710.100n {vdd} 750.000n {vdd} 750.100n 0 790.000n 0 790.100n {vdd} 830.000n {vdd}
+ 830.100n 0 870.000n 0 870.100n {vdd} 910.000n {vdd} 910.100n 0 950.000n 0
+ 950.100n {vdd} 970.000n {vdd} 970.100n 0 980.000n 0 980.100n {vdd} 1000.000n {vdd}
+ 1000.100n 0 1020.000n 0 1020.100n {vdd} 1040.000n {vdd} 1040.100n 0 1060.000n 0
+ 1060.100n {vdd} 1080.000n {vdd} 1080.100n 0 1100.000n 0 1100.100n {vdd} 1120.000n {vdd}
+ 1120.100n 0 1140.000n 0 1140.100n {vdd} 1160.000n {vdd} 1160.100n 0 1180.000n 0
+ 1180.100n {vdd} 1200.000n {vdd} 1200.100n 0 1220.000n 0 1220.100n {vdd} 1240.000n {vdd}
+ 1240.100n 0 1260.000n 0 1260.100n {vdd} 1280.000n {vdd} 1280.100n 0 1300.000n 0
+ 1300.100n {vdd} 1310.000n {vdd} 1310.100n 0 1330.000n 0 1330.100n {vdd} 1350.000n {vdd}
+ 1350.100n 0 1360.000n 0 1360.100n {vdd} 1370.000n {vdd} 1370.100n 0 1380.000n 0
+ 1380.100n {vdd} 1400.000n {vdd} 1400.100n 0
+ )
RD1 D1_drive D1 200
VD2 D2_drive 0 PWL(
+ 0.000n 0 20.000n 0 20.100n {vdd} 40.000n {vdd} 40.100n 0 60.000n 0
+ 60.100n {vdd} 80.000n {vdd} 80.100n 0 100.000n 0 100.100n {vdd} 120.000n {vdd}
+ 120.100n 0 140.000n 0 140.100n {vdd} 160.000n {vdd} 160.100n 0 180.000n 0
+ 180.100n {vdd} 200.000n {vdd} 200.100n 0 220.000n 0 220.100n {vdd} 240.000n {vdd}
+ 240.100n 0 260.000n 0 260.100n {vdd} 280.000n {vdd} 280.100n 0 300.000n 0
+ 300.100n {vdd} 320.000n {vdd} 320.100n 0 330.000n 0 330.100n {vdd} 350.000n {vdd}
+ 350.100n 0 390.000n 0 390.100n {vdd} 430.000n {vdd} 430.100n 0 470.000n 0
+ 470.100n {vdd} 510.000n {vdd} 510.100n 0 550.000n 0 550.100n {vdd} 590.000n {vdd}
+ 590.100n 0 630.000n 0 630.100n {vdd} 670.000n {vdd} 670.100n 0 710.000n 0
+ 710.100n {vdd} 750.000n {vdd} 750.100n 0 790.000n 0 790.100n {vdd} 830.000n {vdd}
+ 830.100n 0 870.000n 0 870.100n {vdd} 910.000n {vdd} 910.100n 0 950.000n 0
+ 950.100n {vdd} 970.000n {vdd} 970.100n 0 980.000n 0 980.100n {vdd} 1000.000n {vdd}
+ 1000.100n 0 1020.000n 0 1020.100n {vdd} 1040.000n {vdd} 1040.100n 0 1060.000n 0
+ 1060.100n {vdd} 1080.000n {vdd} 1080.100n 0 1100.000n 0 1100.100n {vdd} 1120.000n {vdd}
+ 1120.100n 0 1140.000n 0 1140.100n {vdd} 1160.000n {vdd} 1160.100n 0 1180.000n 0
+ 1180.100n {vdd} 1200.000n {vdd} 1200.100n 0 1220.000n 0 1220.100n {vdd} 1240.000n {vdd}
+ 1240.100n 0 1260.000n 0 1260.100n {vdd} 1280.000n {vdd} 1280.100n 0 1310.000n 0
+ 1310.100n {vdd} 1320.000n {vdd} 1320.100n 0 1330.000n 0 1330.100n {vdd} 1380.000n {vdd}
+ 1380.100n 0 1390.000n 0 1390.100n {vdd} 1400.000n {vdd} 1400.100n 0
+ )
RD2 D2_drive D2 200
VD3 D3_drive 0 PWL(
+ 0.000n 0 20.000n 0 20.100n {vdd} 40.000n {vdd} 40.100n 0 60.000n 0
+ 60.100n {vdd} 80.000n {vdd} 80.100n 0 100.000n 0 100.100n {vdd} 120.000n {vdd}
+ 120.100n 0 140.000n 0 140.100n {vdd} 160.000n {vdd} 160.100n 0 180.000n 0
+ 180.100n {vdd} 200.000n {vdd} 200.100n 0 220.000n 0 220.100n {vdd} 240.000n {vdd}
+ 240.100n 0 260.000n 0 260.100n {vdd} 280.000n {vdd} 280.100n 0 300.000n 0
+ 300.100n {vdd} 320.000n {vdd} 320.100n 0 330.000n 0 330.100n {vdd} 350.000n {vdd}
+ 350.100n 0 390.000n 0 390.100n {vdd} 430.000n {vdd} 430.100n 0 470.000n 0
+ 470.100n {vdd} 510.000n {vdd} 510.100n 0 550.000n 0 550.100n {vdd} 590.000n {vdd}
+ 590.100n 0 630.000n 0 630.100n {vdd} 670.000n {vdd} 670.100n 0 710.000n 0
+ 710.100n {vdd} 750.000n {vdd} 750.100n 0 790.000n 0 790.100n {vdd} 830.000n {vdd}
+ 830.100n 0 870.000n 0 870.100n {vdd} 910.000n {vdd} 910.100n 0 950.000n 0
+ 950.100n {vdd} 970.000n {vdd} 970.100n 0 980.000n 0 980.100n {vdd} 1000.000n {vdd}
+ 1000.100n 0 1020.000n 0 1020.100n {vdd} 1040.000n {vdd} 1040.100n 0 1060.000n 0
+ 1060.100n {vdd} 1080.000n {vdd} 1080.100n 0 1100.000n 0 1100.100n {vdd} 1120.000n {vdd}
+ 1120.100n 0 1140.000n 0 1140.100n {vdd} 1160.000n {vdd} 1160.100n 0 1180.000n 0
+ 1180.100n {vdd} 1200.000n {vdd} 1200.100n 0 1220.000n 0 1220.100n {vdd} 1240.000n {vdd}
+ 1240.100n 0 1260.000n 0 1260.100n {vdd} 1280.000n {vdd} 1280.100n 0 1320.000n 0
+ 1320.100n {vdd} 1390.000n {vdd} 1390.100n 0
+ )
RD3 D3_drive D3 200
.param stop_ns=1410.0
