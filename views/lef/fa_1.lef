# Written by avid cell; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fa_1
  CLASS CORE ;
  FOREIGN fa_1 ;
  ORIGIN 0 0 ;
  SIZE 27.36 BY 4.07 ;
  SYMMETRY X Y ;
  SITE avid_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.795 0.45 1.365 1.765 ;
        RECT 0.785 1.19 1.375 1.4 ;
        RECT 3.28 1.19 3.85 1.685 ;
        RECT 3.27 1.19 3.86 1.4 ;
        RECT 5.84 1.19 6.41 1.785 ;
        RECT 5.83 1.19 6.42 1.4 ;
        RECT 8.195 1.19 8.765 1.78 ;
        RECT 8.185 1.19 8.775 1.4 ;
        RECT 11.255 1.19 11.825 1.775 ;
        RECT 11.245 1.19 11.835 1.4 ;
      LAYER met1 ;
        RECT 0.725 1.16 1.435 1.43 ;
        RECT 3.21 1.16 3.92 1.43 ;
        RECT 5.77 1.16 6.48 1.43 ;
        RECT 8.125 1.16 8.835 1.43 ;
        RECT 11.185 1.16 11.895 1.43 ;
        RECT 0.725 1.225 16.26 1.365 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.48 0.295 10.85 3.62 ;
        RECT 10.37 3.41 10.96 3.62 ;
        RECT 8.1 1.97 8.47 3.62 ;
        RECT 7.99 3.41 8.58 3.62 ;
        RECT 13.125 1.965 13.495 3.62 ;
        RECT 13.015 3.41 13.605 3.62 ;
        RECT 1.695 1.31 2.265 3.62 ;
        RECT 1.685 3.41 2.275 3.62 ;
      LAYER met1 ;
        RECT 10.31 3.38 11.02 3.65 ;
        RECT 7.93 3.38 8.64 3.65 ;
        RECT 12.955 3.38 13.665 3.65 ;
        RECT 1.625 3.38 2.335 3.65 ;
        RECT 1.5 3.445 13.665 3.585 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 25.905 1.255 26.475 1.865 ;
        RECT 25.895 1.56 26.485 1.77 ;
        RECT 17.055 0.82 17.625 1.77 ;
        RECT 17.045 1.56 17.635 1.77 ;
        RECT 21.86 1.245 22.43 1.77 ;
        RECT 21.85 1.56 22.44 1.77 ;
      LAYER met1 ;
        RECT 25.835 1.53 26.545 1.8 ;
        RECT 16.985 1.53 17.695 1.8 ;
        RECT 21.79 1.53 22.5 1.8 ;
        RECT 16.985 1.595 26.545 1.735 ;
    END
  END CIN
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0 -0.105 27.36 0.105 ;
        RECT 1.78 0 2.15 1.06 ;
        RECT 13.625 0 13.995 1.06 ;
        RECT 18.915 0 19.285 1.06 ;
        RECT 25.6 0 25.97 1.06 ;
      LAYER met1 ;
        RECT 0 -0.24 27.36 0.24 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.155 3.985 0.325 4.155 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0 3.965 27.36 4.175 ;
        RECT 1.125 2.055 1.495 4.07 ;
        RECT 13.795 2.055 14.165 4.07 ;
        RECT 19.545 2.055 19.915 4.07 ;
        RECT 25.77 2.055 26.14 4.07 ;
      LAYER met1 ;
        RECT 0 3.83 27.36 4.31 ;
    END
  END VPWR
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 16.455 0.295 16.825 2.84 ;
        RECT 16.49 2.055 16.86 3.345 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 22.63 0.295 23 3.25 ;
        RECT 22.625 1.96 22.995 3.62 ;
    END
  END SUM
  OBS
    LAYER li1 ;
      RECT 0.2 0.295 0.57 2.125 ;
      RECT 2.6 0.295 2.97 2.47 ;
      RECT 2.49 0.45 3.08 0.66 ;
      RECT 4.25 0.295 4.62 1.125 ;
      RECT 4.14 0.82 4.73 1.03 ;
      RECT 5.07 0.295 5.44 1.79 ;
      RECT 4.96 1.56 5.55 1.77 ;
      RECT 6.61 0.295 6.98 2.145 ;
      RECT 7.515 0.295 7.885 1.125 ;
      RECT 7.405 0.45 7.995 0.66 ;
      RECT 9.03 0.295 9.4 2.14 ;
      RECT 12.13 0.295 12.5 2.505 ;
      RECT 12.955 0.295 13.325 1.125 ;
      RECT 12.845 0.45 13.435 0.66 ;
      RECT 14.965 0.295 15.335 3.615 ;
      RECT 18.09 0.295 18.46 2.14 ;
      RECT 17.98 1.93 18.57 2.14 ;
      RECT 20.995 0.295 21.365 3.62 ;
      RECT 20.885 3.41 21.475 3.62 ;
      RECT 24.17 0.295 24.54 1.86 ;
      RECT 24.06 0.82 24.65 1.03 ;
      RECT 26.59 0.45 26.96 1.065 ;
      RECT 26.48 0.45 27.07 0.66 ;
      RECT 0.305 1.955 0.675 3.345 ;
      RECT 0.195 3.04 0.785 3.25 ;
      RECT 2.63 1.875 3 3.345 ;
      RECT 2.52 2.3 3.11 2.51 ;
      RECT 3.43 1.875 3.8 3.345 ;
      RECT 3.32 3.04 3.91 3.25 ;
      RECT 4.25 0.825 4.62 3.345 ;
      RECT 5.72 1.98 6.09 3.345 ;
      RECT 5.61 2.3 6.2 2.51 ;
      RECT 6.54 1.975 6.91 3.345 ;
      RECT 6.43 3.04 7.02 3.25 ;
      RECT 7.43 1.6 7.8 3.345 ;
      RECT 8.92 1.97 9.29 3.345 ;
      RECT 8.81 2.67 9.4 2.88 ;
      RECT 11.26 1.965 11.63 3.345 ;
      RECT 11.15 2.3 11.74 2.51 ;
      RECT 12.135 1.96 12.505 3.345 ;
      RECT 12.025 2.3 12.615 2.51 ;
      RECT 14.855 1.875 15.225 3.62 ;
      RECT 14.745 3.41 15.335 3.62 ;
      RECT 15.635 1.93 16.005 3.345 ;
      RECT 15.525 1.93 16.115 2.14 ;
      RECT 17.31 1.96 17.68 3.62 ;
      RECT 17.2 3.41 17.79 3.62 ;
      RECT 18.095 0.82 18.465 3.345 ;
      RECT 17.985 0.82 18.575 1.03 ;
      RECT 20.995 0.295 21.365 3.58 ;
      RECT 20.885 1.19 21.475 1.4 ;
      RECT 21.775 2.045 22.145 3.345 ;
      RECT 21.665 2.67 22.255 2.88 ;
      RECT 23.45 2.05 23.82 3.62 ;
      RECT 23.34 3.41 23.93 3.62 ;
      RECT 24.23 0.86 24.6 3.345 ;
      RECT 24.12 2.67 24.71 2.88 ;
      RECT 26.79 0.85 27.16 3.345 ;
      RECT 4.84 1.315 5.41 3.25 ;
      RECT 4.83 3.04 5.42 3.25 ;
      RECT 7.22 1.315 7.79 2.855 ;
      RECT 7.21 1.56 7.8 1.77 ;
      RECT 9.6 1.315 10.17 1.785 ;
      RECT 9.59 1.56 10.18 1.77 ;
      RECT 12.81 1.315 13.38 1.77 ;
      RECT 12.8 1.56 13.39 1.77 ;
      RECT 14.195 0.82 14.765 1.685 ;
      RECT 14.185 0.82 14.775 1.03 ;
      RECT 18.775 1.315 19.345 3.25 ;
      RECT 18.765 3.04 19.355 3.25 ;
      RECT 20.115 1.245 20.685 2.88 ;
      RECT 20.105 2.67 20.695 2.88 ;
      RECT 25 1.25 25.57 2.51 ;
      RECT 24.99 2.3 25.58 2.51 ;
      RECT 15.685 0.295 16.255 1.69 ;
      RECT 15.675 0.45 16.265 0.66 ;
      RECT 23.2 0.295 23.77 1.86 ;
      RECT 23.19 0.45 23.78 0.66 ;
    LAYER met1 ;
      RECT 2.43 0.42 3.14 0.69 ;
      RECT 4.08 0.79 4.79 1.06 ;
      RECT 4.9 1.53 5.61 1.8 ;
      RECT 7.345 0.42 8.055 0.69 ;
      RECT 12.785 0.42 13.495 0.69 ;
      RECT 17.92 1.9 18.63 2.17 ;
      RECT 20.825 3.38 21.535 3.65 ;
      RECT 24 0.79 24.71 1.06 ;
      RECT 26.42 0.42 27.13 0.69 ;
      RECT 0.135 3.01 0.845 3.28 ;
      RECT 2.46 2.27 3.17 2.54 ;
      RECT 3.26 3.01 3.97 3.28 ;
      RECT 5.55 2.27 6.26 2.54 ;
      RECT 6.37 3.01 7.08 3.28 ;
      RECT 8.75 2.64 9.46 2.91 ;
      RECT 11.09 2.27 11.8 2.54 ;
      RECT 11.965 2.27 12.675 2.54 ;
      RECT 14.685 3.38 15.395 3.65 ;
      RECT 15.465 1.9 16.175 2.17 ;
      RECT 17.14 3.38 17.85 3.65 ;
      RECT 17.925 0.79 18.635 1.06 ;
      RECT 20.825 1.16 21.535 1.43 ;
      RECT 21.605 2.64 22.315 2.91 ;
      RECT 23.28 3.38 23.99 3.65 ;
      RECT 24.06 2.64 24.77 2.91 ;
      RECT 4.77 3.01 5.48 3.28 ;
      RECT 7.15 1.53 7.86 1.8 ;
      RECT 9.53 1.53 10.24 1.8 ;
      RECT 12.74 1.53 13.45 1.8 ;
      RECT 14.125 0.79 14.835 1.06 ;
      RECT 18.705 3.01 19.415 3.28 ;
      RECT 20.045 2.64 20.755 2.91 ;
      RECT 24.93 2.27 25.64 2.54 ;
      RECT 15.615 0.42 16.325 0.69 ;
      RECT 23.13 0.42 23.84 0.69 ;
      RECT 4.775 1.595 16.17 1.735 ;
      RECT 0.135 3.075 5.48 3.215 ;
      RECT 2.43 0.485 15.455 0.625 ;
      RECT 2.43 2.335 11.805 2.475 ;
      RECT 15.615 0.485 27.28 0.625 ;
      RECT 2.46 0.855 16.17 0.995 ;
      RECT 6.37 3.075 19.415 3.215 ;
      RECT 2.46 2.705 20.755 2.845 ;
      RECT 11.965 2.335 25.64 2.475 ;
      RECT 14.685 3.445 19.42 3.585 ;
      RECT 17.925 0.855 18.635 0.995 ;
      RECT 15.465 1.965 19.42 2.105 ;
      RECT 20.825 1.225 23.985 1.365 ;
      RECT 19.58 3.445 23.99 3.585 ;
      RECT 21.61 0.855 24.77 0.995 ;
      RECT 20.915 2.705 24.77 2.845 ;
  END
END fa_1

END LIBRARY
