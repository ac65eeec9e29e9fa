VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO local_array_16x2
  CLASS BLOCK ;
  FOREIGN local_array_16x2 ;
  ORIGIN 0.610 0.610 ;
  SIZE 10.320 BY 110.430 ;
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 11.815 1.220 12.075 ;
    END
  END WWL[0]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 13.015 1.220 13.275 ;
    END
  END WWL[1]
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 18.735 1.220 18.995 ;
    END
  END WWL[2]
  PIN WWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 19.935 1.220 20.195 ;
    END
  END WWL[3]
  PIN WWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 25.655 1.220 25.915 ;
    END
  END WWL[4]
  PIN WWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 26.855 1.220 27.115 ;
    END
  END WWL[5]
  PIN WWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 32.575 1.220 32.835 ;
    END
  END WWL[6]
  PIN WWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 33.775 1.220 34.035 ;
    END
  END WWL[7]
  PIN WWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 39.495 1.220 39.755 ;
    END
  END WWL[8]
  PIN WWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 40.695 1.220 40.955 ;
    END
  END WWL[9]
  PIN WWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 46.415 1.220 46.675 ;
    END
  END WWL[10]
  PIN WWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 47.615 1.220 47.875 ;
    END
  END WWL[11]
  PIN WWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 53.335 1.220 53.595 ;
    END
  END WWL[12]
  PIN WWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 54.535 1.220 54.795 ;
    END
  END WWL[13]
  PIN WWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 60.255 1.220 60.515 ;
    END
  END WWL[14]
  PIN WWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 61.455 1.220 61.715 ;
    END
  END WWL[15]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 11.415 3.785 11.675 ;
    END
  END RWL[0]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 13.415 3.785 13.675 ;
    END
  END RWL[1]
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 18.335 3.785 18.595 ;
    END
  END RWL[2]
  PIN RWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 20.335 3.785 20.595 ;
    END
  END RWL[3]
  PIN RWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 25.255 3.785 25.515 ;
    END
  END RWL[4]
  PIN RWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 27.255 3.785 27.515 ;
    END
  END RWL[5]
  PIN RWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 32.175 3.785 32.435 ;
    END
  END RWL[6]
  PIN RWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 34.175 3.785 34.435 ;
    END
  END RWL[7]
  PIN RWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 39.095 3.785 39.355 ;
    END
  END RWL[8]
  PIN RWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 41.095 3.785 41.355 ;
    END
  END RWL[9]
  PIN RWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 46.015 3.785 46.275 ;
    END
  END RWL[10]
  PIN RWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 48.015 3.785 48.275 ;
    END
  END RWL[11]
  PIN RWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 52.935 3.785 53.195 ;
    END
  END RWL[12]
  PIN RWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 54.935 3.785 55.195 ;
    END
  END RWL[13]
  PIN RWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 59.855 3.785 60.115 ;
    END
  END RWL[14]
  PIN RWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 61.855 3.785 62.115 ;
    END
  END RWL[15]
  PIN CLE[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.806000 ;
    PORT
      LAYER met3 ;
        RECT 1.450 108.700 1.790 109.210 ;
    END
  END CLE[0]
  PIN CLE[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.806000 ;
    PORT
      LAYER met3 ;
        RECT 7.310 108.700 7.650 109.210 ;
    END
  END CLE[1]
  PIN DRN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.956000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 102.495 3.310 102.755 ;
    END
  END DRN
  PIN EQ
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.630000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 90.965 1.990 91.225 ;
    END
  END EQ
  PIN PREB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.588000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.520 2.930 0.780 ;
    END
  END PREB
  PIN RDE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.775 3.730 5.035 ;
    END
  END RDE
  PIN WD[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.155000 ;
    PORT
      LAYER met3 ;
        RECT 0.810 94.650 1.150 109.210 ;
    END
  END WD[0]
  PIN WD[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.155000 ;
    PORT
      LAYER met3 ;
        RECT 7.950 94.650 8.290 109.210 ;
    END
  END WD[1]
  PIN GRBL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.378000 ;
    PORT
      LAYER met3 ;
        RECT 3.690 0.000 4.030 4.345 ;
    END
  END GRBL[0]
  PIN GRBL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.378000 ;
    PORT
      LAYER met3 ;
        RECT 5.070 0.000 5.410 4.345 ;
    END
  END GRBL[1]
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
        RECT 8.600 95.300 8.940 108.885 ;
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
        RECT 0.000 0.000 9.100 109.210 ;
      LAYER li1 ;
        RECT -0.610 -0.610 9.710 109.820 ;
      LAYER met1 ;
        RECT -0.610 -0.610 9.710 109.820 ;
      LAYER met2 ;
        RECT 0.000 103.035 9.100 109.755 ;
        RECT 3.590 102.215 9.100 103.035 ;
        RECT 0.000 91.505 9.100 102.215 ;
        RECT 2.270 90.685 9.100 91.505 ;
        RECT 0.000 73.340 9.100 90.685 ;
        RECT 0.480 72.040 9.100 73.340 ;
        RECT 0.000 62.395 9.100 72.040 ;
        RECT 4.065 61.575 9.100 62.395 ;
        RECT 1.500 61.175 9.100 61.575 ;
        RECT 0.000 60.795 9.100 61.175 ;
        RECT 1.500 60.395 9.100 60.795 ;
        RECT 4.065 59.575 9.100 60.395 ;
        RECT 0.000 55.475 9.100 59.575 ;
        RECT 4.065 54.655 9.100 55.475 ;
        RECT 1.500 54.255 9.100 54.655 ;
        RECT 0.000 53.875 9.100 54.255 ;
        RECT 1.500 53.475 9.100 53.875 ;
        RECT 4.065 52.655 9.100 53.475 ;
        RECT 0.000 48.555 9.100 52.655 ;
        RECT 4.065 47.735 9.100 48.555 ;
        RECT 1.500 47.335 9.100 47.735 ;
        RECT 0.000 46.955 9.100 47.335 ;
        RECT 1.500 46.555 9.100 46.955 ;
        RECT 4.065 45.735 9.100 46.555 ;
        RECT 0.000 41.635 9.100 45.735 ;
        RECT 4.065 40.815 9.100 41.635 ;
        RECT 1.500 40.415 9.100 40.815 ;
        RECT 0.000 40.035 9.100 40.415 ;
        RECT 1.500 39.635 9.100 40.035 ;
        RECT 4.065 38.815 9.100 39.635 ;
        RECT 0.000 34.715 9.100 38.815 ;
        RECT 4.065 33.895 9.100 34.715 ;
        RECT 1.500 33.495 9.100 33.895 ;
        RECT 0.000 33.115 9.100 33.495 ;
        RECT 1.500 32.715 9.100 33.115 ;
        RECT 4.065 31.895 9.100 32.715 ;
        RECT 0.000 27.795 9.100 31.895 ;
        RECT 4.065 26.975 9.100 27.795 ;
        RECT 1.500 26.575 9.100 26.975 ;
        RECT 0.000 26.195 9.100 26.575 ;
        RECT 1.500 25.795 9.100 26.195 ;
        RECT 4.065 24.975 9.100 25.795 ;
        RECT 0.000 20.875 9.100 24.975 ;
        RECT 4.065 20.055 9.100 20.875 ;
        RECT 1.500 19.655 9.100 20.055 ;
        RECT 0.000 19.275 9.100 19.655 ;
        RECT 1.500 18.875 9.100 19.275 ;
        RECT 4.065 18.055 9.100 18.875 ;
        RECT 0.000 13.955 9.100 18.055 ;
        RECT 4.065 13.135 9.100 13.955 ;
        RECT 1.500 12.735 9.100 13.135 ;
        RECT 0.000 12.355 9.100 12.735 ;
        RECT 1.500 11.955 9.100 12.355 ;
        RECT 4.065 11.135 9.100 11.955 ;
        RECT 0.000 5.315 9.100 11.135 ;
        RECT 4.010 4.495 9.100 5.315 ;
        RECT 0.000 1.060 9.100 4.495 ;
        RECT 3.210 0.240 9.100 1.060 ;
        RECT 0.000 -0.545 9.100 0.240 ;
      LAYER met3 ;
        RECT 0.900 109.610 8.940 109.785 ;
        RECT 2.190 108.300 6.910 109.610 ;
        RECT 8.690 109.285 8.940 109.610 ;
        RECT 0.160 94.250 0.410 101.715 ;
        RECT 1.550 94.250 7.550 108.300 ;
        RECT 8.690 94.250 8.940 94.900 ;
        RECT 0.160 4.745 8.940 94.250 ;
        RECT 0.160 -0.400 3.290 4.745 ;
        RECT 4.430 -0.400 4.670 4.745 ;
        RECT 5.810 -0.400 8.940 4.745 ;
        RECT 0.160 -0.575 8.940 -0.400 ;
  END
END local_array_16x2
END LIBRARY

