VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO local_array_16x8
  CLASS BLOCK ;
  FOREIGN local_array_16x8 ;
  ORIGIN 0.610 0.610 ;
  SIZE 42.100 BY 110.430 ;
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 11.815 5.110 12.075 ;
    END
  END WWL[0]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 13.015 5.110 13.275 ;
    END
  END WWL[1]
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 18.735 5.110 18.995 ;
    END
  END WWL[2]
  PIN WWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 19.935 5.110 20.195 ;
    END
  END WWL[3]
  PIN WWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 25.655 5.110 25.915 ;
    END
  END WWL[4]
  PIN WWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 26.855 5.110 27.115 ;
    END
  END WWL[5]
  PIN WWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 32.575 5.110 32.835 ;
    END
  END WWL[6]
  PIN WWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 33.775 5.110 34.035 ;
    END
  END WWL[7]
  PIN WWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 39.495 5.110 39.755 ;
    END
  END WWL[8]
  PIN WWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 40.695 5.110 40.955 ;
    END
  END WWL[9]
  PIN WWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 46.415 5.110 46.675 ;
    END
  END WWL[10]
  PIN WWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 47.615 5.110 47.875 ;
    END
  END WWL[11]
  PIN WWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 53.335 5.110 53.595 ;
    END
  END WWL[12]
  PIN WWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 54.535 5.110 54.795 ;
    END
  END WWL[13]
  PIN WWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 60.255 5.110 60.515 ;
    END
  END WWL[14]
  PIN WWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 61.455 5.110 61.715 ;
    END
  END WWL[15]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 11.415 7.675 11.675 ;
    END
  END RWL[0]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 13.415 7.675 13.675 ;
    END
  END RWL[1]
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 18.335 7.675 18.595 ;
    END
  END RWL[2]
  PIN RWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 20.335 7.675 20.595 ;
    END
  END RWL[3]
  PIN RWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 25.255 7.675 25.515 ;
    END
  END RWL[4]
  PIN RWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 27.255 7.675 27.515 ;
    END
  END RWL[5]
  PIN RWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 32.175 7.675 32.435 ;
    END
  END RWL[6]
  PIN RWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 34.175 7.675 34.435 ;
    END
  END RWL[7]
  PIN RWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 39.095 7.675 39.355 ;
    END
  END RWL[8]
  PIN RWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 41.095 7.675 41.355 ;
    END
  END RWL[9]
  PIN RWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 46.015 7.675 46.275 ;
    END
  END RWL[10]
  PIN RWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 48.015 7.675 48.275 ;
    END
  END RWL[11]
  PIN RWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 52.935 7.675 53.195 ;
    END
  END RWL[12]
  PIN RWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 54.935 7.675 55.195 ;
    END
  END RWL[13]
  PIN RWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 59.855 7.675 60.115 ;
    END
  END RWL[14]
  PIN RWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 61.855 7.675 62.115 ;
    END
  END RWL[15]
  PIN CLE[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.806000 ;
    PORT
      LAYER met3 ;
        RECT 5.340 108.700 5.680 109.210 ;
    END
  END CLE[0]
  PIN CLE[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.806000 ;
    PORT
      LAYER met3 ;
        RECT 11.200 108.700 11.540 109.210 ;
    END
  END CLE[1]
  PIN CLE[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.806000 ;
    PORT
      LAYER met3 ;
        RECT 13.120 108.700 13.460 109.210 ;
    END
  END CLE[2]
  PIN CLE[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.806000 ;
    PORT
      LAYER met3 ;
        RECT 18.980 108.700 19.320 109.210 ;
    END
  END CLE[3]
  PIN CLE[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.806000 ;
    PORT
      LAYER met3 ;
        RECT 21.560 108.700 21.900 109.210 ;
    END
  END CLE[4]
  PIN CLE[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.806000 ;
    PORT
      LAYER met3 ;
        RECT 27.420 108.700 27.760 109.210 ;
    END
  END CLE[5]
  PIN CLE[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.806000 ;
    PORT
      LAYER met3 ;
        RECT 29.340 108.700 29.680 109.210 ;
    END
  END CLE[6]
  PIN CLE[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.806000 ;
    PORT
      LAYER met3 ;
        RECT 35.200 108.700 35.540 109.210 ;
    END
  END CLE[7]
  PIN DRN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 19.823999 ;
    PORT
      LAYER met2 ;
        RECT 0.000 102.495 7.200 102.755 ;
    END
  END DRN
  PIN EQ
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.520000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 90.965 5.880 91.225 ;
    END
  END EQ
  PIN PREB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.352000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.520 6.820 0.780 ;
    END
  END PREB
  PIN RDE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.775 7.620 5.035 ;
    END
  END RDE
  PIN WD[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.155000 ;
    PORT
      LAYER met3 ;
        RECT 4.700 94.650 5.040 109.210 ;
    END
  END WD[0]
  PIN WD[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.155000 ;
    PORT
      LAYER met3 ;
        RECT 11.840 94.650 12.180 109.210 ;
    END
  END WD[1]
  PIN WD[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.155000 ;
    PORT
      LAYER met3 ;
        RECT 12.480 94.650 12.820 109.210 ;
    END
  END WD[2]
  PIN WD[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.155000 ;
    PORT
      LAYER met3 ;
        RECT 19.620 94.650 19.960 109.210 ;
    END
  END WD[3]
  PIN WD[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.155000 ;
    PORT
      LAYER met3 ;
        RECT 20.920 94.650 21.260 109.210 ;
    END
  END WD[4]
  PIN WD[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.155000 ;
    PORT
      LAYER met3 ;
        RECT 28.060 94.650 28.400 109.210 ;
    END
  END WD[5]
  PIN WD[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.155000 ;
    PORT
      LAYER met3 ;
        RECT 28.700 94.650 29.040 109.210 ;
    END
  END WD[6]
  PIN WD[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.155000 ;
    PORT
      LAYER met3 ;
        RECT 35.840 94.650 36.180 109.210 ;
    END
  END WD[7]
  PIN GRBL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.378000 ;
    PORT
      LAYER met3 ;
        RECT 7.580 0.000 7.920 4.345 ;
    END
  END GRBL[0]
  PIN GRBL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.378000 ;
    PORT
      LAYER met3 ;
        RECT 8.960 0.000 9.300 4.345 ;
    END
  END GRBL[1]
  PIN GRBL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.378000 ;
    PORT
      LAYER met3 ;
        RECT 15.360 0.000 15.700 4.345 ;
    END
  END GRBL[2]
  PIN GRBL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.378000 ;
    PORT
      LAYER met3 ;
        RECT 16.740 0.000 17.080 4.345 ;
    END
  END GRBL[3]
  PIN GRBL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.378000 ;
    PORT
      LAYER met3 ;
        RECT 23.800 0.000 24.140 4.345 ;
    END
  END GRBL[4]
  PIN GRBL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.378000 ;
    PORT
      LAYER met3 ;
        RECT 25.180 0.000 25.520 4.345 ;
    END
  END GRBL[5]
  PIN GRBL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.378000 ;
    PORT
      LAYER met3 ;
        RECT 31.580 0.000 31.920 4.345 ;
    END
  END GRBL[6]
  PIN GRBL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.378000 ;
    PORT
      LAYER met3 ;
        RECT 32.960 0.000 33.300 4.345 ;
    END
  END GRBL[7]
  PIN VDDWB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 72.320 0.200 73.060 ;
    END
  END VDDWB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 40.380 95.300 40.720 108.885 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.160 102.115 0.500 109.475 ;
    END
  END VSS
  OBS
      LAYER nwell ;
        RECT 0.000 0.000 40.880 109.210 ;
      LAYER li1 ;
        RECT -0.610 -0.610 41.490 109.820 ;
      LAYER met1 ;
        RECT -0.610 -0.610 41.490 109.820 ;
      LAYER met2 ;
        RECT 0.000 103.035 40.880 109.755 ;
        RECT 7.480 102.215 40.880 103.035 ;
        RECT 0.000 91.505 40.880 102.215 ;
        RECT 6.160 90.685 40.880 91.505 ;
        RECT 0.000 73.340 40.880 90.685 ;
        RECT 0.480 72.040 40.880 73.340 ;
        RECT 0.000 62.395 40.880 72.040 ;
        RECT 7.955 61.575 40.880 62.395 ;
        RECT 5.390 61.175 40.880 61.575 ;
        RECT 0.000 60.795 40.880 61.175 ;
        RECT 5.390 60.395 40.880 60.795 ;
        RECT 7.955 59.575 40.880 60.395 ;
        RECT 0.000 55.475 40.880 59.575 ;
        RECT 7.955 54.655 40.880 55.475 ;
        RECT 5.390 54.255 40.880 54.655 ;
        RECT 0.000 53.875 40.880 54.255 ;
        RECT 5.390 53.475 40.880 53.875 ;
        RECT 7.955 52.655 40.880 53.475 ;
        RECT 0.000 48.555 40.880 52.655 ;
        RECT 7.955 47.735 40.880 48.555 ;
        RECT 5.390 47.335 40.880 47.735 ;
        RECT 0.000 46.955 40.880 47.335 ;
        RECT 5.390 46.555 40.880 46.955 ;
        RECT 7.955 45.735 40.880 46.555 ;
        RECT 0.000 41.635 40.880 45.735 ;
        RECT 7.955 40.815 40.880 41.635 ;
        RECT 5.390 40.415 40.880 40.815 ;
        RECT 0.000 40.035 40.880 40.415 ;
        RECT 5.390 39.635 40.880 40.035 ;
        RECT 7.955 38.815 40.880 39.635 ;
        RECT 0.000 34.715 40.880 38.815 ;
        RECT 7.955 33.895 40.880 34.715 ;
        RECT 5.390 33.495 40.880 33.895 ;
        RECT 0.000 33.115 40.880 33.495 ;
        RECT 5.390 32.715 40.880 33.115 ;
        RECT 7.955 31.895 40.880 32.715 ;
        RECT 0.000 27.795 40.880 31.895 ;
        RECT 7.955 26.975 40.880 27.795 ;
        RECT 5.390 26.575 40.880 26.975 ;
        RECT 0.000 26.195 40.880 26.575 ;
        RECT 5.390 25.795 40.880 26.195 ;
        RECT 7.955 24.975 40.880 25.795 ;
        RECT 0.000 20.875 40.880 24.975 ;
        RECT 7.955 20.055 40.880 20.875 ;
        RECT 5.390 19.655 40.880 20.055 ;
        RECT 0.000 19.275 40.880 19.655 ;
        RECT 5.390 18.875 40.880 19.275 ;
        RECT 7.955 18.055 40.880 18.875 ;
        RECT 0.000 13.955 40.880 18.055 ;
        RECT 7.955 13.135 40.880 13.955 ;
        RECT 5.390 12.735 40.880 13.135 ;
        RECT 0.000 12.355 40.880 12.735 ;
        RECT 5.390 11.955 40.880 12.355 ;
        RECT 7.955 11.135 40.880 11.955 ;
        RECT 0.000 5.315 40.880 11.135 ;
        RECT 7.900 4.495 40.880 5.315 ;
        RECT 0.000 1.060 40.880 4.495 ;
        RECT 7.100 0.240 40.880 1.060 ;
        RECT 0.000 -0.545 40.880 0.240 ;
      LAYER met3 ;
        RECT 0.900 109.610 40.720 109.785 ;
        RECT 0.900 101.715 4.300 109.610 ;
        RECT 6.080 108.300 10.800 109.610 ;
        RECT 13.860 108.300 18.580 109.610 ;
        RECT 0.160 94.250 4.300 101.715 ;
        RECT 5.440 94.250 11.440 108.300 ;
        RECT 13.220 94.250 19.220 108.300 ;
        RECT 20.360 94.250 20.520 109.610 ;
        RECT 22.300 108.300 27.020 109.610 ;
        RECT 30.080 108.300 34.800 109.610 ;
        RECT 36.580 109.285 40.720 109.610 ;
        RECT 21.660 94.250 27.660 108.300 ;
        RECT 29.440 94.250 35.440 108.300 ;
        RECT 36.580 94.900 39.980 109.285 ;
        RECT 36.580 94.250 40.720 94.900 ;
        RECT 0.160 4.745 40.720 94.250 ;
        RECT 0.160 -0.400 7.180 4.745 ;
        RECT 8.320 -0.400 8.560 4.745 ;
        RECT 9.700 -0.400 14.960 4.745 ;
        RECT 16.100 -0.400 16.340 4.745 ;
        RECT 17.480 -0.400 23.400 4.745 ;
        RECT 24.540 -0.400 24.780 4.745 ;
        RECT 25.920 -0.400 31.180 4.745 ;
        RECT 32.320 -0.400 32.560 4.745 ;
        RECT 33.700 -0.400 40.720 4.745 ;
        RECT 0.160 -0.575 40.720 -0.400 ;
  END
END local_array_16x8
END LIBRARY

