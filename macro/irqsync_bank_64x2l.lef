MACRO irqsync_bank_64x2l
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_bank_64x2l 0 0 ;
  SIZE 56.640 BY 241.920 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 241.200 3.940 241.920 ;
    END
  END CLK
  PIN RST_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 241.200 4.420 241.920 ;
    END
  END RST_B
  PIN D[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.580 0.720 1.780 ;
    END
  END D[0]
  PIN D[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 4.940 0.720 5.140 ;
    END
  END D[1]
  PIN D[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.140 0.720 9.340 ;
    END
  END D[2]
  PIN D[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 12.500 0.720 12.700 ;
    END
  END D[3]
  PIN D[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.700 0.720 16.900 ;
    END
  END D[4]
  PIN D[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 20.060 0.720 20.260 ;
    END
  END D[5]
  PIN D[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 24.260 0.720 24.460 ;
    END
  END D[6]
  PIN D[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 27.620 0.720 27.820 ;
    END
  END D[7]
  PIN D[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 31.820 0.720 32.020 ;
    END
  END D[8]
  PIN D[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 35.180 0.720 35.380 ;
    END
  END D[9]
  PIN D[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 39.380 0.720 39.580 ;
    END
  END D[10]
  PIN D[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 42.740 0.720 42.940 ;
    END
  END D[11]
  PIN D[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.940 0.720 47.140 ;
    END
  END D[12]
  PIN D[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.300 0.720 50.500 ;
    END
  END D[13]
  PIN D[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 54.500 0.720 54.700 ;
    END
  END D[14]
  PIN D[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 57.860 0.720 58.060 ;
    END
  END D[15]
  PIN D[16]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 62.060 0.720 62.260 ;
    END
  END D[16]
  PIN D[17]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 65.420 0.720 65.620 ;
    END
  END D[17]
  PIN D[18]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 69.620 0.720 69.820 ;
    END
  END D[18]
  PIN D[19]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 72.980 0.720 73.180 ;
    END
  END D[19]
  PIN D[20]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 77.180 0.720 77.380 ;
    END
  END D[20]
  PIN D[21]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 80.540 0.720 80.740 ;
    END
  END D[21]
  PIN D[22]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 84.740 0.720 84.940 ;
    END
  END D[22]
  PIN D[23]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 88.100 0.720 88.300 ;
    END
  END D[23]
  PIN D[24]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 92.300 0.720 92.500 ;
    END
  END D[24]
  PIN D[25]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 95.660 0.720 95.860 ;
    END
  END D[25]
  PIN D[26]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 99.860 0.720 100.060 ;
    END
  END D[26]
  PIN D[27]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 103.220 0.720 103.420 ;
    END
  END D[27]
  PIN D[28]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 107.420 0.720 107.620 ;
    END
  END D[28]
  PIN D[29]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 110.780 0.720 110.980 ;
    END
  END D[29]
  PIN D[30]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 114.980 0.720 115.180 ;
    END
  END D[30]
  PIN D[31]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 118.340 0.720 118.540 ;
    END
  END D[31]
  PIN D[32]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 122.540 0.720 122.740 ;
    END
  END D[32]
  PIN D[33]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 125.900 0.720 126.100 ;
    END
  END D[33]
  PIN D[34]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 130.100 0.720 130.300 ;
    END
  END D[34]
  PIN D[35]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 133.460 0.720 133.660 ;
    END
  END D[35]
  PIN D[36]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 137.660 0.720 137.860 ;
    END
  END D[36]
  PIN D[37]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 141.020 0.720 141.220 ;
    END
  END D[37]
  PIN D[38]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 145.220 0.720 145.420 ;
    END
  END D[38]
  PIN D[39]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 148.580 0.720 148.780 ;
    END
  END D[39]
  PIN D[40]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 152.780 0.720 152.980 ;
    END
  END D[40]
  PIN D[41]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 156.140 0.720 156.340 ;
    END
  END D[41]
  PIN D[42]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.340 0.720 160.540 ;
    END
  END D[42]
  PIN D[43]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 163.700 0.720 163.900 ;
    END
  END D[43]
  PIN D[44]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 167.900 0.720 168.100 ;
    END
  END D[44]
  PIN D[45]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 171.260 0.720 171.460 ;
    END
  END D[45]
  PIN D[46]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 175.460 0.720 175.660 ;
    END
  END D[46]
  PIN D[47]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 178.820 0.720 179.020 ;
    END
  END D[47]
  PIN D[48]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 183.020 0.720 183.220 ;
    END
  END D[48]
  PIN D[49]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 186.380 0.720 186.580 ;
    END
  END D[49]
  PIN D[50]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 190.580 0.720 190.780 ;
    END
  END D[50]
  PIN D[51]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 193.940 0.720 194.140 ;
    END
  END D[51]
  PIN D[52]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 198.140 0.720 198.340 ;
    END
  END D[52]
  PIN D[53]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 201.500 0.720 201.700 ;
    END
  END D[53]
  PIN D[54]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 205.700 0.720 205.900 ;
    END
  END D[54]
  PIN D[55]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 209.060 0.720 209.260 ;
    END
  END D[55]
  PIN D[56]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 213.260 0.720 213.460 ;
    END
  END D[56]
  PIN D[57]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 216.620 0.720 216.820 ;
    END
  END D[57]
  PIN D[58]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 220.820 0.720 221.020 ;
    END
  END D[58]
  PIN D[59]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 224.180 0.720 224.380 ;
    END
  END D[59]
  PIN D[60]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 228.380 0.720 228.580 ;
    END
  END D[60]
  PIN D[61]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 231.740 0.720 231.940 ;
    END
  END D[61]
  PIN D[62]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 235.940 0.720 236.140 ;
    END
  END D[62]
  PIN D[63]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 239.300 0.720 239.500 ;
    END
  END D[63]
  PIN Q[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 0.740 56.640 0.940 ;
    END
  END Q[0]
  PIN Q[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 4.520 56.640 4.720 ;
    END
  END Q[1]
  PIN Q[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 8.300 56.640 8.500 ;
    END
  END Q[2]
  PIN Q[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 12.080 56.640 12.280 ;
    END
  END Q[3]
  PIN Q[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 15.860 56.640 16.060 ;
    END
  END Q[4]
  PIN Q[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 19.640 56.640 19.840 ;
    END
  END Q[5]
  PIN Q[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 23.420 56.640 23.620 ;
    END
  END Q[6]
  PIN Q[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 27.200 56.640 27.400 ;
    END
  END Q[7]
  PIN Q[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 30.980 56.640 31.180 ;
    END
  END Q[8]
  PIN Q[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 34.760 56.640 34.960 ;
    END
  END Q[9]
  PIN Q[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 38.540 56.640 38.740 ;
    END
  END Q[10]
  PIN Q[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 42.320 56.640 42.520 ;
    END
  END Q[11]
  PIN Q[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 46.100 56.640 46.300 ;
    END
  END Q[12]
  PIN Q[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 49.880 56.640 50.080 ;
    END
  END Q[13]
  PIN Q[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 53.660 56.640 53.860 ;
    END
  END Q[14]
  PIN Q[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 57.440 56.640 57.640 ;
    END
  END Q[15]
  PIN Q[16]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 61.220 56.640 61.420 ;
    END
  END Q[16]
  PIN Q[17]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 65.000 56.640 65.200 ;
    END
  END Q[17]
  PIN Q[18]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 68.780 56.640 68.980 ;
    END
  END Q[18]
  PIN Q[19]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 72.560 56.640 72.760 ;
    END
  END Q[19]
  PIN Q[20]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 76.340 56.640 76.540 ;
    END
  END Q[20]
  PIN Q[21]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 80.120 56.640 80.320 ;
    END
  END Q[21]
  PIN Q[22]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 83.900 56.640 84.100 ;
    END
  END Q[22]
  PIN Q[23]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 87.680 56.640 87.880 ;
    END
  END Q[23]
  PIN Q[24]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 91.460 56.640 91.660 ;
    END
  END Q[24]
  PIN Q[25]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 95.240 56.640 95.440 ;
    END
  END Q[25]
  PIN Q[26]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 99.020 56.640 99.220 ;
    END
  END Q[26]
  PIN Q[27]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 102.800 56.640 103.000 ;
    END
  END Q[27]
  PIN Q[28]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 106.580 56.640 106.780 ;
    END
  END Q[28]
  PIN Q[29]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 110.360 56.640 110.560 ;
    END
  END Q[29]
  PIN Q[30]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 114.140 56.640 114.340 ;
    END
  END Q[30]
  PIN Q[31]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 117.920 56.640 118.120 ;
    END
  END Q[31]
  PIN Q[32]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 121.700 56.640 121.900 ;
    END
  END Q[32]
  PIN Q[33]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 125.480 56.640 125.680 ;
    END
  END Q[33]
  PIN Q[34]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 129.260 56.640 129.460 ;
    END
  END Q[34]
  PIN Q[35]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 133.040 56.640 133.240 ;
    END
  END Q[35]
  PIN Q[36]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 136.820 56.640 137.020 ;
    END
  END Q[36]
  PIN Q[37]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 140.600 56.640 140.800 ;
    END
  END Q[37]
  PIN Q[38]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 144.380 56.640 144.580 ;
    END
  END Q[38]
  PIN Q[39]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 148.160 56.640 148.360 ;
    END
  END Q[39]
  PIN Q[40]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 151.940 56.640 152.140 ;
    END
  END Q[40]
  PIN Q[41]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 155.720 56.640 155.920 ;
    END
  END Q[41]
  PIN Q[42]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 159.500 56.640 159.700 ;
    END
  END Q[42]
  PIN Q[43]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 163.280 56.640 163.480 ;
    END
  END Q[43]
  PIN Q[44]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 167.060 56.640 167.260 ;
    END
  END Q[44]
  PIN Q[45]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 170.840 56.640 171.040 ;
    END
  END Q[45]
  PIN Q[46]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 174.620 56.640 174.820 ;
    END
  END Q[46]
  PIN Q[47]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 178.400 56.640 178.600 ;
    END
  END Q[47]
  PIN Q[48]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 182.180 56.640 182.380 ;
    END
  END Q[48]
  PIN Q[49]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 185.960 56.640 186.160 ;
    END
  END Q[49]
  PIN Q[50]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 189.740 56.640 189.940 ;
    END
  END Q[50]
  PIN Q[51]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 193.520 56.640 193.720 ;
    END
  END Q[51]
  PIN Q[52]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 197.300 56.640 197.500 ;
    END
  END Q[52]
  PIN Q[53]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 201.080 56.640 201.280 ;
    END
  END Q[53]
  PIN Q[54]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 204.860 56.640 205.060 ;
    END
  END Q[54]
  PIN Q[55]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 208.640 56.640 208.840 ;
    END
  END Q[55]
  PIN Q[56]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 212.420 56.640 212.620 ;
    END
  END Q[56]
  PIN Q[57]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 216.200 56.640 216.400 ;
    END
  END Q[57]
  PIN Q[58]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 219.980 56.640 220.180 ;
    END
  END Q[58]
  PIN Q[59]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 223.760 56.640 223.960 ;
    END
  END Q[59]
  PIN Q[60]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 227.540 56.640 227.740 ;
    END
  END Q[60]
  PIN Q[61]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 231.320 56.640 231.520 ;
    END
  END Q[61]
  PIN Q[62]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 235.100 56.640 235.300 ;
    END
  END Q[62]
  PIN Q[63]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.920 238.880 56.640 239.080 ;
    END
  END Q[63]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 2.265 0.000 2.965 241.920 ;
        RECT 54.585 0.000 55.285 241.920 ;
      LAYER Metal4 ;
        RECT 2.280 0.000 4.180 241.920 ;
        RECT 54.600 0.000 56.500 241.920 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 1.355 0.000 2.055 241.920 ;
        RECT 53.675 0.000 54.375 241.920 ;
      LAYER Metal4 ;
        RECT 0.140 0.000 2.040 241.920 ;
        RECT 52.460 0.000 54.360 241.920 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.220 56.640 242.140 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 1.145 241.920 ;
      RECT 3.175 0.000 53.465 240.990 ;
      RECT 3.175 240.990 3.530 241.920 ;
      RECT 4.630 240.990 53.465 241.920 ;
      RECT 55.495 0.000 56.640 241.920 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 56.640 0.530 ;
      RECT 0.000 0.530 55.710 1.150 ;
      RECT 0.000 1.150 56.640 1.370 ;
      RECT 0.000 1.990 56.640 4.310 ;
      RECT 0.000 100.270 56.640 102.590 ;
      RECT 0.000 102.590 55.710 103.010 ;
      RECT 0.000 103.630 56.640 106.370 ;
      RECT 0.000 106.370 55.710 106.990 ;
      RECT 0.000 106.990 56.640 107.210 ;
      RECT 0.000 107.830 56.640 110.150 ;
      RECT 0.000 11.870 55.710 12.290 ;
      RECT 0.000 110.150 55.710 110.570 ;
      RECT 0.000 111.190 56.640 113.930 ;
      RECT 0.000 113.930 55.710 114.550 ;
      RECT 0.000 114.550 56.640 114.770 ;
      RECT 0.000 115.390 56.640 117.710 ;
      RECT 0.000 117.710 55.710 118.130 ;
      RECT 0.000 118.750 56.640 121.490 ;
      RECT 0.000 12.910 56.640 15.650 ;
      RECT 0.000 121.490 55.710 122.110 ;
      RECT 0.000 122.110 56.640 122.330 ;
      RECT 0.000 122.950 56.640 125.270 ;
      RECT 0.000 125.270 55.710 125.690 ;
      RECT 0.000 126.310 56.640 129.050 ;
      RECT 0.000 129.050 55.710 129.670 ;
      RECT 0.000 129.670 56.640 129.890 ;
      RECT 0.000 130.510 56.640 132.830 ;
      RECT 0.000 132.830 55.710 133.250 ;
      RECT 0.000 133.870 56.640 136.610 ;
      RECT 0.000 136.610 55.710 137.230 ;
      RECT 0.000 137.230 56.640 137.450 ;
      RECT 0.000 138.070 56.640 140.390 ;
      RECT 0.000 140.390 55.710 140.810 ;
      RECT 0.000 141.430 56.640 144.170 ;
      RECT 0.000 144.170 55.710 144.790 ;
      RECT 0.000 144.790 56.640 145.010 ;
      RECT 0.000 145.630 56.640 147.950 ;
      RECT 0.000 147.950 55.710 148.370 ;
      RECT 0.000 148.990 56.640 151.730 ;
      RECT 0.000 15.650 55.710 16.270 ;
      RECT 0.000 151.730 55.710 152.350 ;
      RECT 0.000 152.350 56.640 152.570 ;
      RECT 0.000 153.190 56.640 155.510 ;
      RECT 0.000 155.510 55.710 155.930 ;
      RECT 0.000 156.550 56.640 159.290 ;
      RECT 0.000 159.290 55.710 159.910 ;
      RECT 0.000 159.910 56.640 160.130 ;
      RECT 0.000 16.270 56.640 16.490 ;
      RECT 0.000 160.750 56.640 163.070 ;
      RECT 0.000 163.070 55.710 163.490 ;
      RECT 0.000 164.110 56.640 166.850 ;
      RECT 0.000 166.850 55.710 167.470 ;
      RECT 0.000 167.470 56.640 167.690 ;
      RECT 0.000 168.310 56.640 170.630 ;
      RECT 0.000 17.110 56.640 19.430 ;
      RECT 0.000 170.630 55.710 171.050 ;
      RECT 0.000 171.670 56.640 174.410 ;
      RECT 0.000 174.410 55.710 175.030 ;
      RECT 0.000 175.030 56.640 175.250 ;
      RECT 0.000 175.870 56.640 178.190 ;
      RECT 0.000 178.190 55.710 178.610 ;
      RECT 0.000 179.230 56.640 181.970 ;
      RECT 0.000 181.970 55.710 182.590 ;
      RECT 0.000 182.590 56.640 182.810 ;
      RECT 0.000 183.430 56.640 185.750 ;
      RECT 0.000 185.750 55.710 186.170 ;
      RECT 0.000 186.790 56.640 189.530 ;
      RECT 0.000 189.530 55.710 190.150 ;
      RECT 0.000 19.430 55.710 19.850 ;
      RECT 0.000 190.150 56.640 190.370 ;
      RECT 0.000 190.990 56.640 193.310 ;
      RECT 0.000 193.310 55.710 193.730 ;
      RECT 0.000 194.350 56.640 197.090 ;
      RECT 0.000 197.090 55.710 197.710 ;
      RECT 0.000 197.710 56.640 197.930 ;
      RECT 0.000 198.550 56.640 200.870 ;
      RECT 0.000 20.470 56.640 23.210 ;
      RECT 0.000 200.870 55.710 201.290 ;
      RECT 0.000 201.910 56.640 204.650 ;
      RECT 0.000 204.650 55.710 205.270 ;
      RECT 0.000 205.270 56.640 205.490 ;
      RECT 0.000 206.110 56.640 208.430 ;
      RECT 0.000 208.430 55.710 208.850 ;
      RECT 0.000 209.470 56.640 212.210 ;
      RECT 0.000 212.210 55.710 212.830 ;
      RECT 0.000 212.830 56.640 213.050 ;
      RECT 0.000 213.670 56.640 215.990 ;
      RECT 0.000 215.990 55.710 216.410 ;
      RECT 0.000 217.030 56.640 219.770 ;
      RECT 0.000 219.770 55.710 220.390 ;
      RECT 0.000 220.390 56.640 220.610 ;
      RECT 0.000 221.230 56.640 223.550 ;
      RECT 0.000 223.550 55.710 223.970 ;
      RECT 0.000 224.590 56.640 227.330 ;
      RECT 0.000 227.330 55.710 227.950 ;
      RECT 0.000 227.950 56.640 228.170 ;
      RECT 0.000 228.790 56.640 231.110 ;
      RECT 0.000 23.210 55.710 23.830 ;
      RECT 0.000 23.830 56.640 24.050 ;
      RECT 0.000 231.110 55.710 231.530 ;
      RECT 0.000 232.150 56.640 234.890 ;
      RECT 0.000 234.890 55.710 235.510 ;
      RECT 0.000 235.510 56.640 235.730 ;
      RECT 0.000 236.350 56.640 238.670 ;
      RECT 0.000 238.670 55.710 239.090 ;
      RECT 0.000 239.710 56.640 241.920 ;
      RECT 0.000 24.670 56.640 26.990 ;
      RECT 0.000 26.990 55.710 27.410 ;
      RECT 0.000 28.030 56.640 30.770 ;
      RECT 0.000 30.770 55.710 31.390 ;
      RECT 0.000 31.390 56.640 31.610 ;
      RECT 0.000 32.230 56.640 34.550 ;
      RECT 0.000 34.550 55.710 34.970 ;
      RECT 0.000 35.590 56.640 38.330 ;
      RECT 0.000 38.330 55.710 38.950 ;
      RECT 0.000 38.950 56.640 39.170 ;
      RECT 0.000 39.790 56.640 42.110 ;
      RECT 0.000 4.310 55.710 4.730 ;
      RECT 0.000 42.110 55.710 42.530 ;
      RECT 0.000 43.150 56.640 45.890 ;
      RECT 0.000 45.890 55.710 46.510 ;
      RECT 0.000 46.510 56.640 46.730 ;
      RECT 0.000 47.350 56.640 49.670 ;
      RECT 0.000 49.670 55.710 50.090 ;
      RECT 0.000 5.350 56.640 8.090 ;
      RECT 0.000 50.710 56.640 53.450 ;
      RECT 0.000 53.450 55.710 54.070 ;
      RECT 0.000 54.070 56.640 54.290 ;
      RECT 0.000 54.910 56.640 57.230 ;
      RECT 0.000 57.230 55.710 57.650 ;
      RECT 0.000 58.270 56.640 61.010 ;
      RECT 0.000 61.010 55.710 61.630 ;
      RECT 0.000 61.630 56.640 61.850 ;
      RECT 0.000 62.470 56.640 64.790 ;
      RECT 0.000 64.790 55.710 65.210 ;
      RECT 0.000 65.830 56.640 68.570 ;
      RECT 0.000 68.570 55.710 69.190 ;
      RECT 0.000 69.190 56.640 69.410 ;
      RECT 0.000 70.030 56.640 72.350 ;
      RECT 0.000 72.350 55.710 72.770 ;
      RECT 0.000 73.390 56.640 76.130 ;
      RECT 0.000 76.130 55.710 76.750 ;
      RECT 0.000 76.750 56.640 76.970 ;
      RECT 0.000 77.590 56.640 79.910 ;
      RECT 0.000 79.910 55.710 80.330 ;
      RECT 0.000 8.090 55.710 8.710 ;
      RECT 0.000 8.710 56.640 8.930 ;
      RECT 0.000 80.950 56.640 83.690 ;
      RECT 0.000 83.690 55.710 84.310 ;
      RECT 0.000 84.310 56.640 84.530 ;
      RECT 0.000 85.150 56.640 87.470 ;
      RECT 0.000 87.470 55.710 87.890 ;
      RECT 0.000 88.510 56.640 91.250 ;
      RECT 0.000 9.550 56.640 11.870 ;
      RECT 0.000 91.250 55.710 91.870 ;
      RECT 0.000 91.870 56.640 92.090 ;
      RECT 0.000 92.710 56.640 95.030 ;
      RECT 0.000 95.030 55.710 95.450 ;
      RECT 0.000 96.070 56.640 98.810 ;
      RECT 0.000 98.810 55.710 99.430 ;
      RECT 0.000 99.430 56.640 99.650 ;
      RECT 0.930 1.370 56.640 1.990 ;
      RECT 0.930 103.010 55.710 103.210 ;
      RECT 0.930 103.210 56.640 103.630 ;
      RECT 0.930 107.210 56.640 107.830 ;
      RECT 0.930 110.570 55.710 110.770 ;
      RECT 0.930 110.770 56.640 111.190 ;
      RECT 0.930 114.770 56.640 115.390 ;
      RECT 0.930 118.130 55.710 118.330 ;
      RECT 0.930 118.330 56.640 118.750 ;
      RECT 0.930 12.290 55.710 12.490 ;
      RECT 0.930 12.490 56.640 12.910 ;
      RECT 0.930 122.330 56.640 122.950 ;
      RECT 0.930 125.690 55.710 125.890 ;
      RECT 0.930 125.890 56.640 126.310 ;
      RECT 0.930 129.890 56.640 130.510 ;
      RECT 0.930 133.250 55.710 133.450 ;
      RECT 0.930 133.450 56.640 133.870 ;
      RECT 0.930 137.450 56.640 138.070 ;
      RECT 0.930 140.810 55.710 141.010 ;
      RECT 0.930 141.010 56.640 141.430 ;
      RECT 0.930 145.010 56.640 145.630 ;
      RECT 0.930 148.370 55.710 148.570 ;
      RECT 0.930 148.570 56.640 148.990 ;
      RECT 0.930 152.570 56.640 153.190 ;
      RECT 0.930 155.930 55.710 156.130 ;
      RECT 0.930 156.130 56.640 156.550 ;
      RECT 0.930 16.490 56.640 17.110 ;
      RECT 0.930 160.130 56.640 160.750 ;
      RECT 0.930 163.490 55.710 163.690 ;
      RECT 0.930 163.690 56.640 164.110 ;
      RECT 0.930 167.690 56.640 168.310 ;
      RECT 0.930 171.050 55.710 171.250 ;
      RECT 0.930 171.250 56.640 171.670 ;
      RECT 0.930 175.250 56.640 175.870 ;
      RECT 0.930 178.610 55.710 178.810 ;
      RECT 0.930 178.810 56.640 179.230 ;
      RECT 0.930 182.810 56.640 183.430 ;
      RECT 0.930 186.170 55.710 186.370 ;
      RECT 0.930 186.370 56.640 186.790 ;
      RECT 0.930 19.850 55.710 20.050 ;
      RECT 0.930 190.370 56.640 190.990 ;
      RECT 0.930 193.730 55.710 193.930 ;
      RECT 0.930 193.930 56.640 194.350 ;
      RECT 0.930 197.930 56.640 198.550 ;
      RECT 0.930 20.050 56.640 20.470 ;
      RECT 0.930 201.290 55.710 201.490 ;
      RECT 0.930 201.490 56.640 201.910 ;
      RECT 0.930 205.490 56.640 206.110 ;
      RECT 0.930 208.850 55.710 209.050 ;
      RECT 0.930 209.050 56.640 209.470 ;
      RECT 0.930 213.050 56.640 213.670 ;
      RECT 0.930 216.410 55.710 216.610 ;
      RECT 0.930 216.610 56.640 217.030 ;
      RECT 0.930 220.610 56.640 221.230 ;
      RECT 0.930 223.970 55.710 224.170 ;
      RECT 0.930 224.170 56.640 224.590 ;
      RECT 0.930 228.170 56.640 228.790 ;
      RECT 0.930 231.530 55.710 231.730 ;
      RECT 0.930 231.730 56.640 232.150 ;
      RECT 0.930 235.730 56.640 236.350 ;
      RECT 0.930 239.090 55.710 239.290 ;
      RECT 0.930 239.290 56.640 239.710 ;
      RECT 0.930 24.050 56.640 24.670 ;
      RECT 0.930 27.410 55.710 27.610 ;
      RECT 0.930 27.610 56.640 28.030 ;
      RECT 0.930 31.610 56.640 32.230 ;
      RECT 0.930 34.970 55.710 35.170 ;
      RECT 0.930 35.170 56.640 35.590 ;
      RECT 0.930 39.170 56.640 39.790 ;
      RECT 0.930 4.730 55.710 4.930 ;
      RECT 0.930 4.930 56.640 5.350 ;
      RECT 0.930 42.530 55.710 42.730 ;
      RECT 0.930 42.730 56.640 43.150 ;
      RECT 0.930 46.730 56.640 47.350 ;
      RECT 0.930 50.090 55.710 50.290 ;
      RECT 0.930 50.290 56.640 50.710 ;
      RECT 0.930 54.290 56.640 54.910 ;
      RECT 0.930 57.650 55.710 57.850 ;
      RECT 0.930 57.850 56.640 58.270 ;
      RECT 0.930 61.850 56.640 62.470 ;
      RECT 0.930 65.210 55.710 65.410 ;
      RECT 0.930 65.410 56.640 65.830 ;
      RECT 0.930 69.410 56.640 70.030 ;
      RECT 0.930 72.770 55.710 72.970 ;
      RECT 0.930 72.970 56.640 73.390 ;
      RECT 0.930 76.970 56.640 77.590 ;
      RECT 0.930 8.930 56.640 9.550 ;
      RECT 0.930 80.330 55.710 80.530 ;
      RECT 0.930 80.530 56.640 80.950 ;
      RECT 0.930 84.530 56.640 85.150 ;
      RECT 0.930 87.890 55.710 88.090 ;
      RECT 0.930 88.090 56.640 88.510 ;
      RECT 0.930 92.090 56.640 92.710 ;
      RECT 0.930 95.450 55.710 95.650 ;
      RECT 0.930 95.650 56.640 96.070 ;
      RECT 0.930 99.650 56.640 100.270 ;
  END
END irqsync_bank_64x2l
