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

MACRO spmuller__c2_1
  CLASS CORE ;
  FOREIGN spmuller__c2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.545 0.085 0.875 0.590 ;
        RECT 3.705 0.085 4.035 0.590 ;
        RECT 0.000 -0.085 5.760 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 5.760 0.245 ;
    END
  END VGND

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

MACRO spmuller__c2r_1
  CLASS CORE ;
  FOREIGN spmuller__c2r_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.545 0.085 0.875 0.590 ;
        RECT 4.135 0.085 4.465 0.590 ;
        RECT 0.000 -0.085 5.760 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 5.760 0.245 ;
    END
  END VGND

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

END LIBRARY
