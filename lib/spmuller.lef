VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

MACRO spmuller__ac2_1
  CLASS CORE ;
  FOREIGN spmuller__ac2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.625 0.085 0.795 0.660 ;
        RECT 3.785 0.085 3.955 0.620 ;
        RECT 0.000 -0.085 5.280 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 5.280 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 5.280 3.415 ;
        RECT 0.625 2.230 0.795 3.245 ;
        RECT 3.785 2.650 3.955 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 5.280 3.575 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.280 1.660 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 5.470 3.520 ;
    END
  END VPB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.279000 ;
    PORT
      LAYER li1 ;
        RECT 3.570 1.335 3.740 1.780 ;
    END
  END A
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.111000 ;
    ANTENNADIFFAREA 0.111300 ;
    PORT
      LAYER li1 ;
        RECT 2.420 0.850 2.590 1.390 ;
        RECT 4.245 0.450 4.575 0.620 ;
      LAYER met1 ;
        RECT 2.360 0.885 4.525 1.115 ;
        RECT 4.295 0.390 4.525 0.885 ;
    END
  END P
  PIN M
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.168000 ;
    ANTENNADIFFAREA 0.111300 ;
    PORT
      LAYER li1 ;
        RECT 2.420 1.870 2.590 2.785 ;
        RECT 4.755 1.885 4.925 2.215 ;
      LAYER met1 ;
        RECT 2.360 2.585 4.955 2.815 ;
        RECT 4.725 1.905 4.955 2.585 ;
    END
  END M
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.512000 ;
    ANTENNADIFFAREA 0.530100 ;
    PORT
      LAYER li1 ;
        RECT 0.195 1.080 0.365 2.965 ;
        RECT 0.195 0.910 1.310 1.080 ;
        RECT 0.195 0.330 0.365 0.910 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.580 1.335 0.750 1.665 ;
        RECT 2.925 0.330 3.095 2.980 ;
        RECT 3.275 1.965 4.575 2.135 ;
        RECT 4.540 1.585 4.710 1.665 ;
        RECT 3.955 1.415 4.790 1.585 ;
        RECT 4.540 1.335 4.710 1.415 ;
        RECT 3.275 0.800 4.925 0.970 ;
        RECT 4.755 0.370 4.925 0.800 ;
      LAYER met1 ;
        RECT 0.550 1.950 4.415 2.180 ;
        RECT 0.550 1.355 0.780 1.950 ;
        RECT 4.185 1.355 4.415 1.950 ;
  END
END spmuller__ac2_1

MACRO spmuller__c2_1
  CLASS CORE ;
  FOREIGN spmuller__c2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.630 0.085 0.800 0.585 ;
        RECT 1.580 0.085 1.750 0.585 ;
        RECT 4.400 0.085 4.570 0.585 ;
        RECT 0.000 -0.085 5.280 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 5.280 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 5.280 3.415 ;
        RECT 0.630 2.665 0.800 3.245 ;
        RECT 1.580 2.665 1.750 3.245 ;
        RECT 4.400 2.665 4.570 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 5.280 3.575 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.280 1.660 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 5.470 3.520 ;
    END
  END VPB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.453000 ;
    PORT
      LAYER li1 ;
        RECT 2.640 1.515 2.970 1.685 ;
        RECT 4.620 1.515 4.950 1.685 ;
      LAYER met1 ;
        RECT 2.660 1.670 2.950 1.715 ;
        RECT 4.640 1.670 4.930 1.715 ;
        RECT 2.660 1.530 4.930 1.670 ;
        RECT 2.660 1.485 2.950 1.530 ;
        RECT 4.640 1.485 4.930 1.530 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.405000 ;
    PORT
      LAYER li1 ;
        RECT 1.500 1.515 1.830 1.685 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    ANTENNADIFFAREA 0.492900 ;
    PORT
      LAYER li1 ;
        RECT 0.175 2.275 0.345 2.995 ;
        RECT 0.870 1.265 1.040 1.765 ;
        RECT 2.240 1.265 2.410 1.765 ;
        RECT 0.175 1.095 2.410 1.265 ;
        RECT 0.175 0.335 0.345 1.095 ;
      LAYER met1 ;
        RECT 0.145 1.035 0.375 2.595 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 1.105 2.445 1.275 2.995 ;
        RECT 2.215 2.745 2.670 2.915 ;
        RECT 2.900 2.445 3.070 2.995 ;
        RECT 3.275 2.745 3.605 2.915 ;
        RECT 3.945 2.530 4.115 2.995 ;
        RECT 1.105 2.275 3.070 2.445 ;
        RECT 3.540 2.360 4.115 2.530 ;
        RECT 0.390 1.935 3.370 2.105 ;
        RECT 0.390 1.435 0.560 1.935 ;
        RECT 3.200 1.435 3.370 1.935 ;
        RECT 1.105 0.755 3.150 0.925 ;
        RECT 1.105 0.335 1.275 0.755 ;
        RECT 2.215 0.415 2.670 0.585 ;
        RECT 2.900 0.335 3.070 0.755 ;
        RECT 3.540 0.585 3.710 2.360 ;
        RECT 4.855 2.105 5.025 2.995 ;
        RECT 3.275 0.415 3.710 0.585 ;
        RECT 3.880 0.665 4.050 2.085 ;
        RECT 4.220 1.935 5.025 2.105 ;
        RECT 4.220 1.265 4.390 1.935 ;
        RECT 4.220 1.095 5.025 1.265 ;
        RECT 3.880 0.415 4.115 0.665 ;
        RECT 3.945 0.335 4.115 0.415 ;
        RECT 4.855 0.335 5.025 1.095 ;
      LAYER met1 ;
        RECT 2.155 2.715 2.445 2.945 ;
        RECT 3.295 2.715 4.080 2.945 ;
        RECT 2.230 2.165 2.370 2.715 ;
        RECT 2.185 1.875 2.415 2.165 ;
        RECT 2.230 0.615 2.370 1.875 ;
        RECT 3.850 1.855 4.080 2.715 ;
        RECT 2.155 0.385 2.445 0.615 ;
  END
END spmuller__c2_1

MACRO spmuller__c2_2
  CLASS CORE ;
  FOREIGN spmuller__c2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.630 0.085 0.800 1.005 ;
        RECT 1.515 0.085 1.685 0.665 ;
        RECT 0.000 -0.085 4.800 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 4.800 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 4.800 3.415 ;
        RECT 0.630 1.965 0.800 3.245 ;
        RECT 1.515 2.245 1.685 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 4.800 3.575 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.800 1.660 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 4.990 3.520 ;
    END
  END VPB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.312000 ;
    ANTENNADIFFAREA 0.222600 ;
    PORT
      LAYER li1 ;
        RECT 4.435 2.245 4.605 2.575 ;
        RECT 3.650 1.365 3.980 1.535 ;
        RECT 4.435 0.295 4.605 0.755 ;
      LAYER met1 ;
        RECT 3.670 1.520 3.960 1.565 ;
        RECT 4.405 1.520 4.635 2.555 ;
        RECT 3.670 1.380 4.635 1.520 ;
        RECT 3.670 1.335 3.960 1.380 ;
        RECT 4.405 0.525 4.635 1.380 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.312000 ;
    PORT
      LAYER li1 ;
        RECT 0.390 1.285 0.560 1.615 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.344000 ;
    ANTENNADIFFAREA 0.520800 ;
    PORT
      LAYER li1 ;
        RECT 1.080 1.875 1.250 2.845 ;
        RECT 1.080 1.705 1.685 1.875 ;
        RECT 1.515 1.535 1.685 1.705 ;
        RECT 1.515 1.365 2.295 1.535 ;
        RECT 1.515 1.195 1.685 1.365 ;
        RECT 1.080 1.025 1.685 1.195 ;
        RECT 1.080 0.335 1.250 1.025 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.175 1.905 0.345 2.915 ;
        RECT 3.515 1.875 3.685 2.915 ;
        RECT 3.945 1.905 4.115 2.915 ;
        RECT 3.115 1.705 3.685 1.875 ;
        RECT 1.000 1.365 1.330 1.535 ;
        RECT 3.115 1.195 3.285 1.705 ;
        RECT 4.220 1.195 4.390 1.615 ;
        RECT 3.115 1.025 4.390 1.195 ;
        RECT 0.175 0.335 0.345 1.005 ;
        RECT 3.515 0.385 3.685 1.025 ;
        RECT 3.945 0.335 4.115 0.665 ;
      LAYER met1 ;
        RECT 0.115 2.480 0.405 2.525 ;
        RECT 3.885 2.480 4.175 2.525 ;
        RECT 0.115 2.340 4.175 2.480 ;
        RECT 0.115 2.295 0.405 2.340 ;
        RECT 3.885 2.295 4.175 2.340 ;
        RECT 1.020 1.520 1.310 1.565 ;
        RECT 3.055 1.520 3.345 1.565 ;
        RECT 1.020 1.380 3.345 1.520 ;
        RECT 1.020 1.335 1.310 1.380 ;
        RECT 3.055 1.335 3.345 1.380 ;
        RECT 0.115 0.570 0.405 0.615 ;
        RECT 3.885 0.570 4.175 0.615 ;
        RECT 0.115 0.430 4.175 0.570 ;
        RECT 0.115 0.385 0.405 0.430 ;
        RECT 3.885 0.385 4.175 0.430 ;
  END
END spmuller__c2_2

MACRO spmuller__c2r_1
  CLASS CORE ;
  FOREIGN spmuller__c2r_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.525 0.085 1.375 0.925 ;
        RECT 5.345 0.085 5.515 0.585 ;
        RECT 0.000 -0.085 6.240 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 6.240 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 6.240 3.415 ;
        RECT 0.605 2.665 0.775 3.245 ;
        RECT 1.580 2.665 1.750 3.245 ;
        RECT 2.525 2.665 2.695 3.245 ;
        RECT 5.345 2.665 5.515 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 6.240 3.575 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.240 1.660 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 6.430 3.520 ;
    END
  END VPB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.453000 ;
    PORT
      LAYER li1 ;
        RECT 3.585 1.515 3.915 1.685 ;
        RECT 5.565 1.515 5.895 1.685 ;
      LAYER met1 ;
        RECT 3.605 1.670 3.895 1.715 ;
        RECT 5.585 1.670 5.875 1.715 ;
        RECT 3.605 1.530 5.875 1.670 ;
        RECT 3.605 1.485 3.895 1.530 ;
        RECT 5.585 1.485 5.875 1.530 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.405000 ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.515 2.775 1.685 ;
    END
  END B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER li1 ;
        RECT 1.325 1.435 1.495 1.765 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    ANTENNADIFFAREA 0.492900 ;
    PORT
      LAYER li1 ;
        RECT 0.175 2.275 0.345 2.995 ;
        RECT 1.815 1.265 1.985 1.765 ;
        RECT 3.185 1.265 3.355 1.765 ;
        RECT 0.175 1.095 3.355 1.265 ;
        RECT 0.175 0.335 0.345 1.095 ;
      LAYER met1 ;
        RECT 0.145 1.035 0.375 2.595 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 1.125 2.105 1.295 2.995 ;
        RECT 2.050 2.445 2.220 2.995 ;
        RECT 3.160 2.745 3.615 2.915 ;
        RECT 3.845 2.445 4.015 2.995 ;
        RECT 4.220 2.745 4.550 2.915 ;
        RECT 4.890 2.530 5.060 2.995 ;
        RECT 2.050 2.275 4.015 2.445 ;
        RECT 4.485 2.360 5.060 2.530 ;
        RECT 0.390 1.935 4.315 2.105 ;
        RECT 0.390 1.435 0.560 1.935 ;
        RECT 4.145 1.435 4.315 1.935 ;
        RECT 2.050 0.755 4.095 0.925 ;
        RECT 1.580 0.335 1.750 0.665 ;
        RECT 2.050 0.335 2.220 0.755 ;
        RECT 2.445 0.415 2.775 0.585 ;
        RECT 3.160 0.415 3.615 0.585 ;
        RECT 3.845 0.335 4.015 0.755 ;
        RECT 4.485 0.585 4.655 2.360 ;
        RECT 5.800 2.105 5.970 2.995 ;
        RECT 4.220 0.415 4.655 0.585 ;
        RECT 4.825 0.665 4.995 2.085 ;
        RECT 5.165 1.935 5.970 2.105 ;
        RECT 5.165 1.265 5.335 1.935 ;
        RECT 5.165 1.095 5.970 1.265 ;
        RECT 4.825 0.415 5.060 0.665 ;
        RECT 4.890 0.335 5.060 0.415 ;
        RECT 5.800 0.335 5.970 1.095 ;
      LAYER met1 ;
        RECT 3.100 2.715 3.390 2.945 ;
        RECT 4.240 2.715 5.025 2.945 ;
        RECT 3.175 2.165 3.315 2.715 ;
        RECT 3.130 1.875 3.360 2.165 ;
        RECT 3.175 0.615 3.315 1.875 ;
        RECT 4.795 1.855 5.025 2.715 ;
        RECT 1.520 0.385 2.755 0.615 ;
        RECT 3.100 0.385 3.390 0.615 ;
  END
END spmuller__c2r_1

MACRO spmuller__c3_1
  CLASS CORE ;
  FOREIGN spmuller__c3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.525 0.085 0.855 0.590 ;
        RECT 4.295 0.085 4.625 0.590 ;
        RECT 0.000 -0.085 5.760 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 5.760 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 5.760 3.415 ;
        RECT 0.605 2.285 0.775 3.245 ;
        RECT 4.375 2.335 4.545 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 5.760 3.575 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.760 1.660 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 5.950 3.520 ;
    END
  END VPB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.298500 ;
    PORT
      LAYER li1 ;
        RECT 4.220 1.335 4.390 1.665 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.298500 ;
    PORT
      LAYER li1 ;
        RECT 3.740 1.335 3.910 1.665 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.298500 ;
    ANTENNADIFFAREA 0.222600 ;
    PORT
      LAYER li1 ;
        RECT 3.260 1.335 3.430 1.665 ;
        RECT 5.325 0.715 5.495 2.215 ;
      LAYER met1 ;
        RECT 5.295 1.955 5.525 2.015 ;
        RECT 3.230 1.785 5.525 1.955 ;
        RECT 3.230 1.355 3.460 1.785 ;
        RECT 5.295 1.725 5.525 1.785 ;
    END
  END C
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.764000 ;
    ANTENNADIFFAREA 0.527350 ;
    PORT
      LAYER li1 ;
        RECT 0.175 1.130 0.345 3.015 ;
        RECT 0.175 0.960 1.270 1.130 ;
        RECT 0.175 0.340 0.345 0.960 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 3.105 2.785 3.275 3.045 ;
        RECT 2.845 2.615 3.275 2.785 ;
        RECT 3.480 1.965 5.145 2.135 ;
        RECT 0.535 1.335 0.705 1.665 ;
        RECT 4.895 1.335 5.065 1.665 ;
        RECT 2.845 0.705 3.275 0.875 ;
        RECT 3.480 0.795 5.145 0.965 ;
        RECT 3.105 0.340 3.275 0.705 ;
      LAYER met1 ;
        RECT 0.505 1.150 0.735 1.645 ;
        RECT 2.815 1.150 3.045 2.845 ;
        RECT 4.865 1.150 5.095 1.645 ;
        RECT 0.505 1.000 5.095 1.150 ;
        RECT 2.815 0.645 3.045 1.000 ;
  END
END spmuller__c3_1

MACRO spmuller__decap_4
  CLASS CORE SPACER ;
  FOREIGN spmuller__decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 1.140 0.740 1.310 1.725 ;
        RECT 0.335 0.085 0.505 0.740 ;
        RECT 1.140 0.085 1.585 0.740 ;
        RECT 0.000 -0.085 1.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 1.920 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 1.920 3.415 ;
        RECT 0.335 2.300 0.780 3.245 ;
        RECT 1.415 2.300 1.585 3.245 ;
        RECT 0.610 1.020 0.780 2.300 ;
      LAYER met1 ;
        RECT 0.000 3.085 1.920 3.575 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.920 1.660 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 2.110 3.520 ;
    END
  END VPB
END spmuller__decap_4

MACRO spmuller__drcd1_1
  CLASS CORE ;
  FOREIGN spmuller__drcd1_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 0.965 ;
        RECT 1.035 0.085 1.205 0.615 ;
        RECT 0.000 -0.085 1.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 1.920 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 1.920 3.415 ;
        RECT 1.035 2.335 1.205 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 1.920 3.575 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.920 1.660 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 2.110 3.520 ;
    END
  END VPB
  PIN F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.298500 ;
    PORT
      LAYER li1 ;
        RECT 0.195 1.335 0.365 1.665 ;
    END
  END F
  PIN T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.298500 ;
    PORT
      LAYER li1 ;
        RECT 0.810 1.335 0.980 1.665 ;
    END
  END T
  PIN V
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.527350 ;
    PORT
      LAYER li1 ;
        RECT 1.515 2.200 1.685 3.015 ;
        RECT 1.515 1.885 1.800 2.200 ;
        RECT 1.630 1.000 1.800 1.885 ;
        RECT 1.515 0.830 1.800 1.000 ;
        RECT 1.515 0.285 1.685 0.830 ;
    END
  END V
  OBS
      LAYER li1 ;
        RECT 0.175 1.935 0.345 2.265 ;
        RECT 1.290 1.335 1.460 1.665 ;
        RECT 0.605 0.635 0.775 0.965 ;
      LAYER met1 ;
        RECT 0.145 2.170 0.375 2.245 ;
        RECT 0.145 2.030 1.445 2.170 ;
        RECT 0.145 1.955 0.375 2.030 ;
        RECT 1.305 1.645 1.445 2.030 ;
        RECT 1.260 1.355 1.490 1.645 ;
        RECT 0.575 0.870 0.805 0.945 ;
        RECT 1.305 0.870 1.445 1.355 ;
        RECT 0.575 0.730 1.445 0.870 ;
        RECT 0.575 0.655 0.805 0.730 ;
  END
END spmuller__drcd1_1

MACRO spmuller__drcd2_1
  CLASS CORE ;
  FOREIGN spmuller__drcd2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.640 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 2.100 0.085 2.270 0.615 ;
        RECT 3.995 0.085 4.165 0.615 ;
        RECT 4.995 0.085 5.165 0.630 ;
        RECT 5.955 0.085 6.125 0.630 ;
        RECT 8.215 0.085 8.385 0.615 ;
        RECT 0.000 -0.085 8.640 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 8.640 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 8.640 3.415 ;
        RECT 1.150 0.300 1.320 3.245 ;
        RECT 2.100 2.310 2.270 3.245 ;
        RECT 6.435 2.715 6.605 3.245 ;
        RECT 8.215 2.310 8.385 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 8.640 3.575 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.640 1.660 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 8.830 3.520 ;
    END
  END VPB
  PIN T1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.361500 ;
    PORT
      LAYER li1 ;
        RECT 2.515 1.665 2.685 2.335 ;
        RECT 6.170 1.755 6.340 2.085 ;
        RECT 2.375 1.495 2.685 1.665 ;
        RECT 2.375 1.335 2.545 1.495 ;
      LAYER met1 ;
        RECT 2.455 2.320 2.745 2.365 ;
        RECT 2.455 2.180 6.325 2.320 ;
        RECT 2.455 2.135 2.745 2.180 ;
        RECT 6.185 2.035 6.325 2.180 ;
        RECT 6.110 1.805 6.400 2.035 ;
    END
  END T1
  PIN T0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.424500 ;
    PORT
      LAYER li1 ;
        RECT 5.210 2.005 5.380 2.085 ;
        RECT 2.855 1.835 5.380 2.005 ;
        RECT 1.490 1.335 1.660 1.665 ;
        RECT 2.855 1.335 3.025 1.835 ;
        RECT 5.210 1.755 5.380 1.835 ;
      LAYER met1 ;
        RECT 1.430 1.410 3.085 1.695 ;
    END
  END T0
  PIN F0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.424500 ;
    PORT
      LAYER li1 ;
        RECT 5.690 1.755 5.860 2.085 ;
        RECT 0.810 1.335 0.980 1.665 ;
        RECT 3.335 1.335 3.505 1.665 ;
      LAYER met1 ;
        RECT 5.630 1.975 5.920 2.035 ;
        RECT 0.825 1.835 5.920 1.975 ;
        RECT 0.825 1.695 0.965 1.835 ;
        RECT 3.350 1.695 3.490 1.835 ;
        RECT 5.630 1.805 5.920 1.835 ;
        RECT 0.750 1.465 1.040 1.695 ;
        RECT 3.275 1.465 3.565 1.695 ;
    END
  END F0
  PIN F1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.361500 ;
    ANTENNADIFFAREA 0.140700 ;
    PORT
      LAYER li1 ;
        RECT 4.935 2.735 5.265 2.905 ;
        RECT 3.815 1.585 3.985 1.665 ;
        RECT 4.730 1.585 4.900 1.665 ;
        RECT 3.815 1.415 4.900 1.585 ;
        RECT 3.815 1.335 3.985 1.415 ;
        RECT 4.730 1.335 4.900 1.415 ;
      LAYER met1 ;
        RECT 4.955 2.890 5.245 2.935 ;
        RECT 4.955 2.750 6.680 2.890 ;
        RECT 4.955 2.705 5.245 2.750 ;
        RECT 4.670 1.650 4.960 1.695 ;
        RECT 6.540 1.650 6.680 2.750 ;
        RECT 4.670 1.510 6.680 1.650 ;
        RECT 4.670 1.465 4.960 1.510 ;
    END
  END F1
  PIN D
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.527350 ;
    PORT
      LAYER li1 ;
        RECT 6.650 2.005 6.820 2.085 ;
        RECT 7.785 2.005 7.955 3.015 ;
        RECT 6.650 1.835 7.955 2.005 ;
        RECT 6.650 1.755 6.820 1.835 ;
        RECT 7.785 0.285 7.955 1.835 ;
    END
  END D
  OBS
      LAYER li1 ;
        RECT 3.435 2.735 4.765 2.905 ;
        RECT 6.865 2.535 7.035 2.985 ;
        RECT 0.390 2.185 0.560 2.515 ;
        RECT 3.915 2.365 7.035 2.535 ;
        RECT 4.730 2.185 4.900 2.365 ;
        RECT 8.145 1.335 8.315 1.665 ;
        RECT 0.175 0.300 0.345 0.630 ;
        RECT 0.630 0.300 0.800 0.950 ;
        RECT 1.580 0.300 1.750 0.950 ;
        RECT 3.035 0.705 3.205 1.035 ;
        RECT 4.515 0.800 6.605 0.970 ;
        RECT 2.555 0.335 2.725 0.665 ;
        RECT 3.515 0.335 3.685 0.665 ;
        RECT 4.515 0.300 4.685 0.800 ;
        RECT 5.475 0.300 5.645 0.800 ;
        RECT 6.435 0.300 6.605 0.800 ;
        RECT 6.915 0.300 7.085 0.630 ;
      LAYER met1 ;
        RECT 6.835 2.635 7.065 2.925 ;
        RECT 0.360 2.205 0.590 2.495 ;
        RECT 0.405 1.270 0.545 2.205 ;
        RECT 6.880 1.270 7.020 2.635 ;
        RECT 8.115 1.270 8.345 1.645 ;
        RECT 0.405 1.130 8.345 1.270 ;
        RECT 0.570 0.735 1.810 0.965 ;
        RECT 3.005 0.725 3.235 1.130 ;
        RECT 6.930 0.615 7.070 1.130 ;
        RECT 0.115 0.570 0.405 0.615 ;
        RECT 2.495 0.570 2.785 0.615 ;
        RECT 3.455 0.570 3.745 0.615 ;
        RECT 0.115 0.430 3.745 0.570 ;
        RECT 0.115 0.385 0.405 0.430 ;
        RECT 2.495 0.385 2.785 0.430 ;
        RECT 3.455 0.385 3.745 0.430 ;
        RECT 6.855 0.385 7.145 0.615 ;
  END
END spmuller__drcd2_1

MACRO spmuller__drcd4_1
  CLASS CORE ;
  FOREIGN spmuller__drcd4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.000 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 0.630 ;
        RECT 1.395 0.085 1.565 0.630 ;
        RECT 2.615 0.085 2.785 0.630 ;
        RECT 3.835 0.085 4.005 0.630 ;
        RECT 5.055 0.085 5.225 0.630 ;
        RECT 7.935 0.085 8.105 0.630 ;
        RECT 8.895 0.085 9.065 0.630 ;
        RECT 9.895 0.085 10.065 0.630 ;
        RECT 10.895 0.085 11.065 0.630 ;
        RECT 0.000 -0.085 12.000 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 12.000 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 12.000 3.415 ;
        RECT 0.175 2.685 0.345 3.245 ;
        RECT 2.615 2.685 2.785 3.245 ;
        RECT 5.055 2.685 5.225 3.245 ;
        RECT 7.455 2.715 7.625 3.245 ;
        RECT 9.895 2.685 10.065 3.245 ;
        RECT 10.895 2.685 11.065 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 12.000 3.575 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 12.000 1.660 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 12.190 3.520 ;
    END
  END VPB
  PIN T0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.298500 ;
    PORT
      LAYER li1 ;
        RECT 0.415 1.335 0.585 1.665 ;
    END
  END T0
  PIN F0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.298500 ;
    PORT
      LAYER li1 ;
        RECT 0.895 1.335 1.065 1.665 ;
    END
  END F0
  PIN F1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.298500 ;
    PORT
      LAYER li1 ;
        RECT 1.895 1.335 2.065 1.665 ;
    END
  END F1
  PIN T1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.298500 ;
    PORT
      LAYER li1 ;
        RECT 2.375 1.335 2.545 1.665 ;
    END
  END T1
  PIN T2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.298500 ;
    PORT
      LAYER li1 ;
        RECT 2.855 1.335 3.025 1.665 ;
    END
  END T2
  PIN F2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.298500 ;
    PORT
      LAYER li1 ;
        RECT 3.335 1.335 3.505 1.665 ;
    END
  END F2
  PIN F3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.298500 ;
    PORT
      LAYER li1 ;
        RECT 4.335 1.335 4.505 1.665 ;
    END
  END F3
  PIN T3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.298500 ;
    PORT
      LAYER li1 ;
        RECT 4.815 1.335 4.985 1.665 ;
    END
  END T3
  PIN D
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.577100 ;
    PORT
      LAYER li1 ;
        RECT 11.375 0.285 11.545 3.015 ;
    END
  END D
  OBS
      LAYER li1 ;
        RECT 1.135 2.005 1.305 2.965 ;
        RECT 1.655 2.345 1.825 2.965 ;
        RECT 3.575 2.635 3.745 2.965 ;
        RECT 4.095 2.635 4.265 2.965 ;
        RECT 6.975 2.635 7.145 2.965 ;
        RECT 1.515 2.175 6.905 2.345 ;
        RECT 1.135 1.835 6.425 2.005 ;
        RECT 1.395 0.985 1.565 1.835 ;
        RECT 5.295 1.165 5.465 1.665 ;
        RECT 5.775 1.335 5.945 1.665 ;
        RECT 6.255 1.335 6.425 1.835 ;
        RECT 6.735 1.335 6.905 2.175 ;
        RECT 10.375 2.005 10.545 2.885 ;
        RECT 7.215 1.835 10.545 2.005 ;
        RECT 7.215 1.335 7.385 1.835 ;
        RECT 7.695 1.335 7.865 1.665 ;
        RECT 8.175 1.335 8.345 1.665 ;
        RECT 8.655 1.335 8.825 1.665 ;
        RECT 9.135 1.335 9.305 1.665 ;
        RECT 9.895 1.335 10.065 1.665 ;
        RECT 10.375 1.585 10.545 1.835 ;
        RECT 10.895 1.585 11.065 1.665 ;
        RECT 10.375 1.415 11.065 1.585 ;
        RECT 0.655 0.815 1.565 0.985 ;
        RECT 4.575 0.995 5.465 1.165 ;
        RECT 0.655 0.335 0.825 0.815 ;
        RECT 2.135 0.335 2.305 0.665 ;
        RECT 3.095 0.335 3.265 0.665 ;
        RECT 4.575 0.335 4.745 0.995 ;
        RECT 7.455 0.800 9.545 0.970 ;
        RECT 6.975 0.550 7.145 0.585 ;
        RECT 6.895 0.380 7.225 0.550 ;
        RECT 7.455 0.300 7.625 0.800 ;
        RECT 8.415 0.300 8.585 0.800 ;
        RECT 9.375 0.300 9.545 0.800 ;
        RECT 10.375 0.300 10.545 1.415 ;
        RECT 10.895 1.335 11.065 1.415 ;
      LAYER met1 ;
        RECT 3.515 2.870 3.805 2.915 ;
        RECT 4.035 2.870 4.325 2.915 ;
        RECT 6.915 2.870 7.205 2.915 ;
        RECT 3.515 2.685 3.870 2.870 ;
        RECT 4.035 2.730 5.450 2.870 ;
        RECT 4.035 2.685 4.325 2.730 ;
        RECT 1.485 2.115 1.715 2.405 ;
        RECT 1.530 0.570 1.670 2.115 ;
        RECT 2.075 0.570 2.365 0.615 ;
        RECT 1.530 0.430 2.365 0.570 ;
        RECT 2.075 0.385 2.365 0.430 ;
        RECT 3.035 0.570 3.325 0.615 ;
        RECT 3.730 0.570 3.870 2.685 ;
        RECT 5.310 2.520 5.450 2.730 ;
        RECT 6.915 2.730 10.050 2.870 ;
        RECT 6.915 2.685 7.205 2.730 ;
        RECT 5.310 2.380 9.290 2.520 ;
        RECT 5.310 1.645 5.450 2.380 ;
        RECT 6.750 2.030 8.810 2.170 ;
        RECT 6.750 1.645 6.890 2.030 ;
        RECT 8.670 1.645 8.810 2.030 ;
        RECT 9.150 1.645 9.290 2.380 ;
        RECT 9.910 1.645 10.050 2.730 ;
        RECT 5.265 1.355 5.495 1.645 ;
        RECT 5.745 1.355 5.975 1.645 ;
        RECT 6.225 1.355 6.455 1.645 ;
        RECT 6.705 1.355 6.935 1.645 ;
        RECT 7.665 1.355 7.895 1.645 ;
        RECT 8.145 1.355 8.375 1.645 ;
        RECT 8.625 1.355 8.855 1.645 ;
        RECT 9.105 1.355 9.335 1.645 ;
        RECT 9.865 1.355 10.095 1.645 ;
        RECT 5.790 0.895 5.930 1.355 ;
        RECT 6.270 1.175 6.410 1.355 ;
        RECT 7.710 1.175 7.850 1.355 ;
        RECT 6.270 1.035 7.850 1.175 ;
        RECT 8.190 0.895 8.330 1.355 ;
        RECT 5.790 0.755 8.330 0.895 ;
        RECT 5.790 0.570 5.930 0.755 ;
        RECT 3.035 0.430 5.930 0.570 ;
        RECT 6.915 0.570 7.205 0.615 ;
        RECT 9.910 0.570 10.050 1.355 ;
        RECT 6.915 0.430 10.050 0.570 ;
        RECT 3.035 0.385 3.325 0.430 ;
        RECT 6.915 0.385 7.205 0.430 ;
  END
END spmuller__drcd4_1

MACRO spmuller__fill_1
  CLASS CORE SPACER ;
  FOREIGN spmuller__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.480 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 0.480 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 0.480 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 0.480 3.575 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.480 1.660 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 0.670 3.520 ;
    END
  END VPB
END spmuller__fill_1

MACRO spmuller__fill_2
  CLASS CORE SPACER ;
  FOREIGN spmuller__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.960 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 0.960 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 0.960 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 0.960 3.575 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.960 1.660 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 1.150 3.520 ;
    END
  END VPB
END spmuller__fill_2

MACRO spmuller__fill_4
  CLASS CORE SPACER ;
  FOREIGN spmuller__fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 1.920 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 1.920 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 1.920 3.575 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.920 1.660 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 2.110 3.520 ;
    END
  END VPB
END spmuller__fill_4

MACRO spmuller__lctrl_1
  CLASS CORE ;
  FOREIGN spmuller__lctrl_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.625 0.085 0.795 0.665 ;
        RECT 2.045 0.085 2.215 0.665 ;
        RECT 3.465 0.085 3.635 0.665 ;
        RECT 0.000 -0.085 7.200 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 7.200 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 7.200 3.415 ;
        RECT 0.625 2.635 0.795 3.245 ;
        RECT 2.045 2.635 2.215 3.245 ;
        RECT 3.465 2.635 3.635 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 7.200 3.575 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.200 1.660 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 7.390 3.520 ;
    END
  END VPB
  PIN Rin
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.279000 ;
    ANTENNADIFFAREA 0.239400 ;
    PORT
      LAYER li1 ;
        RECT 5.860 1.485 6.030 1.565 ;
        RECT 6.555 1.485 6.725 2.165 ;
        RECT 5.860 1.315 6.725 1.485 ;
        RECT 5.860 1.235 6.030 1.315 ;
        RECT 6.555 0.715 6.725 1.315 ;
    END
  END Rin
  PIN Aout
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.279000 ;
    PORT
      LAYER li1 ;
        RECT 2.260 1.235 2.430 1.565 ;
    END
  END Aout
  PIN Ain
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.530100 ;
    PORT
      LAYER li1 ;
        RECT 1.055 0.555 1.225 2.765 ;
    END
  END Ain
  PIN Rout
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.176000 ;
    ANTENNADIFFAREA 0.530100 ;
    PORT
      LAYER li1 ;
        RECT 1.615 0.555 1.785 2.765 ;
        RECT 3.965 0.850 4.135 1.210 ;
      LAYER met1 ;
        RECT 1.555 0.850 4.195 1.080 ;
    END
  END Rout
  PIN Lt
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.530100 ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.555 0.365 2.765 ;
    END
  END Lt
  OBS
      LAYER li1 ;
        RECT 5.620 2.635 5.790 2.965 ;
        RECT 2.475 2.235 2.770 2.565 ;
        RECT 6.515 2.455 6.685 2.785 ;
        RECT 0.625 1.235 0.795 1.565 ;
        RECT 2.600 1.485 2.770 2.235 ;
        RECT 6.075 2.085 6.245 2.165 ;
        RECT 2.955 1.915 6.245 2.085 ;
        RECT 6.075 1.835 6.245 1.915 ;
        RECT 3.250 1.485 3.420 1.565 ;
        RECT 2.600 1.315 3.420 1.485 ;
        RECT 2.600 0.885 2.770 1.315 ;
        RECT 3.250 1.235 3.420 1.315 ;
        RECT 2.475 0.555 2.770 0.885 ;
        RECT 3.035 0.395 3.205 0.725 ;
        RECT 4.315 0.585 4.485 1.745 ;
        RECT 6.075 0.715 6.245 1.045 ;
        RECT 5.620 0.585 5.790 0.665 ;
        RECT 4.315 0.415 5.790 0.585 ;
        RECT 5.620 0.335 5.790 0.415 ;
      LAYER met1 ;
        RECT 5.590 2.765 5.820 2.945 ;
        RECT 5.590 2.520 6.715 2.765 ;
        RECT 5.590 1.840 5.820 2.520 ;
        RECT 6.485 2.475 6.715 2.520 ;
        RECT 0.595 1.700 5.820 1.840 ;
        RECT 0.595 1.255 0.825 1.700 ;
        RECT 4.285 1.515 4.515 1.700 ;
        RECT 6.045 0.705 6.275 1.025 ;
        RECT 3.005 0.415 6.275 0.705 ;
  END
END spmuller__lctrl_1

MACRO spmuller__mutex_1
  CLASS CORE ;
  FOREIGN spmuller__mutex_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 1.125 0.085 1.295 0.885 ;
        RECT 2.545 0.085 2.715 0.885 ;
        RECT 0.000 -0.085 3.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 3.840 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 3.840 3.415 ;
        RECT 0.695 2.585 0.865 3.245 ;
        RECT 2.975 2.585 3.145 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 3.840 3.575 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.840 1.660 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 4.030 3.520 ;
    END
  END VPB
  PIN R1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.279000 ;
    PORT
      LAYER li1 ;
        RECT 0.480 1.235 0.650 1.565 ;
    END
  END R1
  PIN R2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.279000 ;
    PORT
      LAYER li1 ;
        RECT 3.190 1.235 3.360 1.565 ;
    END
  END R2
  PIN G1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.530100 ;
    PORT
      LAYER li1 ;
        RECT 2.115 0.555 2.285 2.765 ;
    END
  END G1
  PIN G2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.530100 ;
    PORT
      LAYER li1 ;
        RECT 1.555 0.555 1.725 2.765 ;
    END
  END G2
  OBS
      LAYER li1 ;
        RECT 0.140 1.915 1.375 2.085 ;
        RECT 2.465 1.915 3.700 2.085 ;
        RECT 0.140 0.885 0.310 1.915 ;
        RECT 1.125 1.235 1.295 1.565 ;
        RECT 2.545 1.235 2.715 1.565 ;
        RECT 3.530 0.885 3.700 1.915 ;
        RECT 0.140 0.555 0.435 0.885 ;
        RECT 3.405 0.555 3.700 0.885 ;
      LAYER met1 ;
        RECT 1.095 1.840 1.325 2.145 ;
        RECT 1.095 1.700 2.745 1.840 ;
        RECT 1.095 1.110 1.325 1.545 ;
        RECT 2.515 1.255 2.745 1.700 ;
        RECT 1.095 0.970 3.605 1.110 ;
        RECT 3.375 0.575 3.605 0.970 ;
  END
END spmuller__mutex_1

MACRO spmuller__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN spmuller__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.480 1.660 ;
      LAYER li1 ;
        RECT 0.155 0.085 0.325 0.720 ;
        RECT 0.000 -0.085 0.480 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 0.480 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 0.670 3.520 ;
      LAYER li1 ;
        RECT 0.000 3.245 0.480 3.415 ;
        RECT 0.155 2.580 0.325 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 0.480 3.575 ;
    END
  END VPWR
END spmuller__tap_1

END LIBRARY
