VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO sar10_cdac
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sar10_cdac 0 0 ;
  SIZE 113.070 BY 83.230 ;
  SYMMETRY X Y ;
  PIN TP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 54.535 82.730 55.535 83.230 ;
    END
  END TP
  PIN TN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 57.535 82.730 58.535 83.230 ;
    END
  END TN
  PIN BP8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.125 0.000 10.495 0.500 ;
    END
  END BP8
  PIN BP7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.525 0.000 9.895 0.500 ;
    END
  END BP7
  PIN BP6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.925 0.000 9.295 0.500 ;
    END
  END BP6
  PIN BP5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.325 0.000 8.695 0.500 ;
    END
  END BP5
  PIN BP4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.725 0.000 8.095 0.500 ;
    END
  END BP4
  PIN BP3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.125 0.000 7.495 0.500 ;
    END
  END BP3
  PIN BP2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.525 0.000 6.895 0.500 ;
    END
  END BP2
  PIN BP1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.925 0.000 6.295 0.500 ;
    END
  END BP1
  PIN BP0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.325 0.000 5.695 0.500 ;
    END
  END BP0
  PIN BPS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.725 0.000 5.095 0.500 ;
    END
  END BPS
  PIN BPT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.125 0.000 4.495 0.500 ;
    END
  END BPT
  PIN LP1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.525 0.000 3.895 0.500 ;
    END
  END LP1
  PIN LP2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.925 0.000 3.295 0.500 ;
    END
  END LP2
  PIN LP3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.325 0.000 2.695 0.500 ;
    END
  END LP3
  PIN LP4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.725 0.000 2.095 0.500 ;
    END
  END LP4
  PIN BN8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 102.575 0.000 102.945 0.500 ;
    END
  END BN8
  PIN BN7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 103.175 0.000 103.545 0.500 ;
    END
  END BN7
  PIN BN6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 103.775 0.000 104.145 0.500 ;
    END
  END BN6
  PIN BN5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 104.375 0.000 104.745 0.500 ;
    END
  END BN5
  PIN BN4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 104.975 0.000 105.345 0.500 ;
    END
  END BN4
  PIN BN3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 105.575 0.000 105.945 0.500 ;
    END
  END BN3
  PIN BN2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 106.175 0.000 106.545 0.500 ;
    END
  END BN2
  PIN BN1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 106.775 0.000 107.145 0.500 ;
    END
  END BN1
  PIN BN0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 107.375 0.000 107.745 0.500 ;
    END
  END BN0
  PIN BNS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 107.975 0.000 108.345 0.500 ;
    END
  END BNS
  PIN BNT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 108.575 0.000 108.945 0.500 ;
    END
  END BNT
  PIN LN1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 109.175 0.000 109.545 0.500 ;
    END
  END LN1
  PIN LN2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 109.775 0.000 110.145 0.500 ;
    END
  END LN2
  PIN LN3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 110.375 0.000 110.745 0.500 ;
    END
  END LN3
  PIN LN4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 110.975 0.000 111.345 0.500 ;
    END
  END LN4
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 55.535 1.125 57.535 1.725 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.125 1.125 112.945 1.725 ;
      RECT 0.125 1.725 0.725 81.505 ;
      RECT 0.125 81.505 112.345 82.105 ;
      RECT 112.345 1.725 112.945 82.105 ;
    LAYER met1 ;
      RECT 0.125 1.125 55.535 1.725 ;
      RECT 0.125 1.725 0.725 81.505 ;
      RECT 0.125 81.505 112.345 82.105 ;
      RECT 1.750 10.585 44.045 10.905 ;
      RECT 2.350 9.665 27.545 9.985 ;
      RECT 2.350 67.045 46.795 67.365 ;
      RECT 2.950 66.125 30.295 66.445 ;
      RECT 2.950 75.045 38.545 75.365 ;
      RECT 3.550 34.125 35.795 34.445 ;
      RECT 3.550 41.665 30.295 41.985 ;
      RECT 3.550 74.585 22.045 74.905 ;
      RECT 4.150 11.045 46.795 11.365 ;
      RECT 4.750 33.665 30.295 33.985 ;
      RECT 5.350 10.125 41.295 10.445 ;
      RECT 5.950 9.205 24.795 9.525 ;
      RECT 6.550 66.585 35.795 66.905 ;
      RECT 7.150 65.665 19.295 65.985 ;
      RECT 7.750 42.125 35.795 42.445 ;
      RECT 8.350 33.205 24.795 33.525 ;
      RECT 8.350 42.585 41.295 42.905 ;
      RECT 8.950 19.045 41.295 19.365 ;
      RECT 8.950 34.585 41.295 34.905 ;
      RECT 8.950 41.205 24.795 41.525 ;
      RECT 8.950 58.125 24.795 58.445 ;
      RECT 9.550 18.585 35.795 18.905 ;
      RECT 9.550 26.585 30.295 26.905 ;
      RECT 9.550 32.745 19.295 33.065 ;
      RECT 9.550 43.045 46.795 43.365 ;
      RECT 9.550 51.045 46.795 51.365 ;
      RECT 9.550 58.585 30.295 58.905 ;
      RECT 10.150 18.125 30.295 18.445 ;
      RECT 10.150 27.045 46.795 27.365 ;
      RECT 10.150 35.045 46.795 35.365 ;
      RECT 10.150 40.745 19.295 41.065 ;
      RECT 10.150 50.585 41.295 50.905 ;
      RECT 10.150 59.045 46.795 59.365 ;
      RECT 57.535 1.125 112.945 1.725 ;
      RECT 66.275 11.045 108.920 11.365 ;
      RECT 66.275 27.045 102.920 27.365 ;
      RECT 66.275 35.045 102.920 35.365 ;
      RECT 66.275 43.045 103.520 43.365 ;
      RECT 66.275 51.045 103.520 51.365 ;
      RECT 66.275 59.045 102.920 59.365 ;
      RECT 66.275 67.045 110.720 67.365 ;
      RECT 69.025 10.585 111.320 10.905 ;
      RECT 71.775 10.125 107.720 10.445 ;
      RECT 71.775 19.045 104.120 19.365 ;
      RECT 71.775 34.585 104.120 34.905 ;
      RECT 71.775 42.585 104.720 42.905 ;
      RECT 71.775 50.585 102.920 50.905 ;
      RECT 74.525 75.045 110.120 75.365 ;
      RECT 77.275 18.585 103.520 18.905 ;
      RECT 77.275 34.125 109.520 34.445 ;
      RECT 77.275 42.125 105.320 42.445 ;
      RECT 77.275 66.585 106.520 66.905 ;
      RECT 82.775 18.125 102.920 18.445 ;
      RECT 82.775 26.585 103.520 26.905 ;
      RECT 82.775 33.665 108.320 33.985 ;
      RECT 82.775 41.665 109.520 41.985 ;
      RECT 82.775 58.585 103.520 58.905 ;
      RECT 82.775 66.125 110.120 66.445 ;
      RECT 85.525 9.665 110.720 9.985 ;
      RECT 88.275 9.205 107.120 9.525 ;
      RECT 88.275 33.205 104.720 33.525 ;
      RECT 88.275 41.205 104.120 41.525 ;
      RECT 88.275 58.125 104.120 58.445 ;
      RECT 91.025 74.585 109.520 74.905 ;
      RECT 93.775 32.745 103.520 33.065 ;
      RECT 93.775 40.745 102.920 41.065 ;
      RECT 93.775 65.665 105.920 65.985 ;
      RECT 112.345 1.725 112.945 82.105 ;
    LAYER met2 ;
      RECT 1.725 0.500 2.095 10.905 ;
      RECT 2.325 0.500 2.695 67.365 ;
      RECT 2.925 0.500 3.295 75.365 ;
      RECT 3.525 0.500 3.895 74.905 ;
      RECT 4.125 0.500 4.495 11.365 ;
      RECT 4.725 0.500 5.095 33.985 ;
      RECT 5.325 0.500 5.695 10.445 ;
      RECT 5.925 0.500 6.295 9.525 ;
      RECT 6.525 0.500 6.895 66.905 ;
      RECT 7.125 0.500 7.495 65.985 ;
      RECT 7.725 0.500 8.095 42.445 ;
      RECT 8.325 0.500 8.695 42.905 ;
      RECT 8.925 0.500 9.295 58.445 ;
      RECT 9.525 0.500 9.895 58.905 ;
      RECT 10.125 0.500 10.495 59.365 ;
      RECT 18.950 18.125 19.320 19.800 ;
      RECT 18.950 26.585 19.320 27.800 ;
      RECT 18.950 32.745 19.320 35.800 ;
      RECT 18.950 40.745 19.320 43.800 ;
      RECT 18.950 50.585 19.320 51.800 ;
      RECT 18.950 65.665 19.320 67.800 ;
      RECT 18.950 79.930 19.320 81.975 ;
      RECT 21.700 73.945 22.070 74.905 ;
      RECT 24.450 9.205 24.820 11.800 ;
      RECT 24.450 18.125 24.820 19.800 ;
      RECT 24.450 27.045 24.820 27.800 ;
      RECT 24.450 33.205 24.820 35.800 ;
      RECT 24.450 41.205 24.820 43.800 ;
      RECT 24.450 50.585 24.820 51.800 ;
      RECT 24.450 58.125 24.820 59.800 ;
      RECT 24.450 66.125 24.820 67.800 ;
      RECT 27.200 9.415 27.570 9.985 ;
      RECT 29.950 10.585 30.320 11.800 ;
      RECT 29.950 18.125 30.320 19.800 ;
      RECT 29.950 26.585 30.320 27.800 ;
      RECT 29.950 33.665 30.320 35.800 ;
      RECT 29.950 41.665 30.320 43.800 ;
      RECT 29.950 50.585 30.320 51.800 ;
      RECT 29.950 58.585 30.320 59.800 ;
      RECT 29.950 66.125 30.320 67.800 ;
      RECT 29.950 79.930 30.320 81.975 ;
      RECT 35.450 10.585 35.820 11.800 ;
      RECT 35.450 18.585 35.820 19.800 ;
      RECT 35.450 27.045 35.820 27.800 ;
      RECT 35.450 34.125 35.820 35.800 ;
      RECT 35.450 42.125 35.820 43.800 ;
      RECT 35.450 51.045 35.820 51.800 ;
      RECT 35.450 59.045 35.820 59.800 ;
      RECT 35.450 66.585 35.820 67.800 ;
      RECT 38.200 73.945 38.570 75.365 ;
      RECT 40.950 10.125 41.320 11.800 ;
      RECT 40.950 19.045 41.320 19.800 ;
      RECT 40.950 27.045 41.320 27.800 ;
      RECT 40.950 34.585 41.320 35.800 ;
      RECT 40.950 42.585 41.320 43.800 ;
      RECT 40.950 50.585 41.320 51.800 ;
      RECT 40.950 59.045 41.320 59.800 ;
      RECT 40.950 67.045 41.320 67.800 ;
      RECT 43.700 9.415 44.070 10.905 ;
      RECT 46.450 11.045 46.820 11.800 ;
      RECT 46.450 27.045 46.820 27.800 ;
      RECT 46.450 35.045 46.820 35.800 ;
      RECT 46.450 43.045 46.820 43.800 ;
      RECT 46.450 51.045 46.820 51.800 ;
      RECT 46.450 59.045 46.820 59.800 ;
      RECT 46.450 67.045 46.820 67.800 ;
      RECT 66.250 11.045 66.620 11.800 ;
      RECT 66.250 27.045 66.620 27.800 ;
      RECT 66.250 35.045 66.620 35.800 ;
      RECT 66.250 43.045 66.620 43.800 ;
      RECT 66.250 51.045 66.620 51.800 ;
      RECT 66.250 59.045 66.620 59.800 ;
      RECT 66.250 67.045 66.620 67.800 ;
      RECT 69.000 9.415 69.370 10.905 ;
      RECT 71.750 10.125 72.120 11.800 ;
      RECT 71.750 19.045 72.120 19.800 ;
      RECT 71.750 27.045 72.120 27.800 ;
      RECT 71.750 34.585 72.120 35.800 ;
      RECT 71.750 42.585 72.120 43.800 ;
      RECT 71.750 50.585 72.120 51.800 ;
      RECT 71.750 59.045 72.120 59.800 ;
      RECT 71.750 67.045 72.120 67.800 ;
      RECT 74.500 73.945 74.870 75.365 ;
      RECT 77.250 10.585 77.620 11.800 ;
      RECT 77.250 18.585 77.620 19.800 ;
      RECT 77.250 27.045 77.620 27.800 ;
      RECT 77.250 34.125 77.620 35.800 ;
      RECT 77.250 42.125 77.620 43.800 ;
      RECT 77.250 51.045 77.620 51.800 ;
      RECT 77.250 59.045 77.620 59.800 ;
      RECT 77.250 66.585 77.620 67.800 ;
      RECT 82.750 10.585 83.120 11.800 ;
      RECT 82.750 18.125 83.120 19.800 ;
      RECT 82.750 26.585 83.120 27.800 ;
      RECT 82.750 33.665 83.120 35.800 ;
      RECT 82.750 41.665 83.120 43.800 ;
      RECT 82.750 50.585 83.120 51.800 ;
      RECT 82.750 58.585 83.120 59.800 ;
      RECT 82.750 66.125 83.120 67.800 ;
      RECT 82.750 79.930 83.120 81.975 ;
      RECT 85.500 9.415 85.870 9.985 ;
      RECT 88.250 9.205 88.620 11.800 ;
      RECT 88.250 18.125 88.620 19.800 ;
      RECT 88.250 27.045 88.620 27.800 ;
      RECT 88.250 33.205 88.620 35.800 ;
      RECT 88.250 41.205 88.620 43.800 ;
      RECT 88.250 50.585 88.620 51.800 ;
      RECT 88.250 58.125 88.620 59.800 ;
      RECT 88.250 66.125 88.620 67.800 ;
      RECT 91.000 73.945 91.370 74.905 ;
      RECT 93.750 18.125 94.120 19.800 ;
      RECT 93.750 26.585 94.120 27.800 ;
      RECT 93.750 32.745 94.120 35.800 ;
      RECT 93.750 40.745 94.120 43.800 ;
      RECT 93.750 50.585 94.120 51.800 ;
      RECT 93.750 65.665 94.120 67.800 ;
      RECT 93.750 79.930 94.120 81.975 ;
      RECT 102.575 0.500 102.945 59.365 ;
      RECT 103.175 0.500 103.545 58.905 ;
      RECT 103.775 0.500 104.145 58.445 ;
      RECT 104.375 0.500 104.745 42.905 ;
      RECT 104.975 0.500 105.345 42.445 ;
      RECT 105.575 0.500 105.945 65.985 ;
      RECT 106.175 0.500 106.545 66.905 ;
      RECT 106.775 0.500 107.145 9.525 ;
      RECT 107.375 0.500 107.745 10.445 ;
      RECT 107.975 0.500 108.345 33.985 ;
      RECT 108.575 0.500 108.945 11.365 ;
      RECT 109.175 0.500 109.545 74.905 ;
      RECT 109.775 0.500 110.145 75.365 ;
      RECT 110.375 0.500 110.745 67.365 ;
      RECT 110.975 0.500 111.345 10.905 ;
    LAYER met3 ;
      RECT 11.495 3.725 54.275 8.005 ;
      RECT 11.495 8.005 15.775 11.725 ;
      RECT 11.495 11.725 21.275 16.005 ;
      RECT 11.495 16.005 15.775 75.725 ;
      RECT 11.495 75.725 54.275 80.005 ;
      RECT 15.775 59.725 21.275 64.005 ;
      RECT 16.995 8.005 21.275 11.725 ;
      RECT 16.995 19.725 21.275 24.005 ;
      RECT 16.995 27.725 21.275 32.005 ;
      RECT 16.995 35.725 21.275 40.005 ;
      RECT 16.995 43.725 21.275 48.005 ;
      RECT 16.995 51.725 21.275 56.005 ;
      RECT 16.995 67.725 21.275 72.005 ;
      RECT 18.950 19.425 19.320 19.725 ;
      RECT 18.950 27.425 19.320 27.725 ;
      RECT 18.950 35.425 19.320 35.725 ;
      RECT 18.950 43.425 19.320 43.725 ;
      RECT 18.950 51.425 19.320 51.725 ;
      RECT 18.950 67.425 19.320 67.725 ;
      RECT 18.950 80.005 19.320 80.305 ;
      RECT 21.635 73.415 22.135 74.315 ;
      RECT 22.495 11.725 26.775 16.005 ;
      RECT 22.495 19.725 26.775 24.005 ;
      RECT 22.495 27.725 26.775 32.005 ;
      RECT 22.495 35.725 26.775 40.005 ;
      RECT 22.495 43.725 26.775 48.005 ;
      RECT 22.495 51.725 26.775 56.005 ;
      RECT 22.495 59.725 26.775 64.005 ;
      RECT 22.495 67.725 26.775 72.005 ;
      RECT 24.450 11.425 24.820 11.725 ;
      RECT 24.450 19.425 24.820 19.725 ;
      RECT 24.450 27.425 24.820 27.725 ;
      RECT 24.450 35.425 24.820 35.725 ;
      RECT 24.450 43.425 24.820 43.725 ;
      RECT 24.450 51.425 24.820 51.725 ;
      RECT 24.450 59.425 24.820 59.725 ;
      RECT 24.450 67.425 24.820 67.725 ;
      RECT 27.135 9.415 27.635 10.315 ;
      RECT 27.995 11.725 32.275 16.005 ;
      RECT 27.995 19.725 32.275 24.005 ;
      RECT 27.995 27.725 32.275 32.005 ;
      RECT 27.995 35.725 32.275 40.005 ;
      RECT 27.995 43.725 32.275 48.005 ;
      RECT 27.995 51.725 32.275 56.005 ;
      RECT 27.995 59.725 32.275 64.005 ;
      RECT 27.995 67.725 32.275 72.005 ;
      RECT 29.950 11.425 30.320 11.725 ;
      RECT 29.950 19.425 30.320 19.725 ;
      RECT 29.950 27.425 30.320 27.725 ;
      RECT 29.950 35.425 30.320 35.725 ;
      RECT 29.950 43.425 30.320 43.725 ;
      RECT 29.950 51.425 30.320 51.725 ;
      RECT 29.950 59.425 30.320 59.725 ;
      RECT 29.950 67.425 30.320 67.725 ;
      RECT 29.950 80.005 30.320 80.305 ;
      RECT 33.495 11.725 37.775 16.005 ;
      RECT 33.495 19.725 37.775 24.005 ;
      RECT 33.495 27.725 37.775 32.005 ;
      RECT 33.495 35.725 37.775 40.005 ;
      RECT 33.495 43.725 37.775 48.005 ;
      RECT 33.495 51.725 37.775 56.005 ;
      RECT 33.495 59.725 37.775 64.005 ;
      RECT 33.495 67.725 37.775 72.005 ;
      RECT 35.450 11.425 35.820 11.725 ;
      RECT 35.450 19.425 35.820 19.725 ;
      RECT 35.450 27.425 35.820 27.725 ;
      RECT 35.450 35.425 35.820 35.725 ;
      RECT 35.450 43.425 35.820 43.725 ;
      RECT 35.450 51.425 35.820 51.725 ;
      RECT 35.450 59.425 35.820 59.725 ;
      RECT 35.450 67.425 35.820 67.725 ;
      RECT 38.135 73.415 38.635 74.315 ;
      RECT 38.995 11.725 43.275 16.005 ;
      RECT 38.995 19.725 43.275 24.005 ;
      RECT 38.995 27.725 43.275 32.005 ;
      RECT 38.995 35.725 43.275 40.005 ;
      RECT 38.995 43.725 43.275 48.005 ;
      RECT 38.995 51.725 43.275 56.005 ;
      RECT 38.995 59.725 43.275 64.005 ;
      RECT 38.995 67.725 43.275 72.005 ;
      RECT 40.950 11.425 41.320 11.725 ;
      RECT 40.950 19.425 41.320 19.725 ;
      RECT 40.950 27.425 41.320 27.725 ;
      RECT 40.950 35.425 41.320 35.725 ;
      RECT 40.950 43.425 41.320 43.725 ;
      RECT 40.950 51.425 41.320 51.725 ;
      RECT 40.950 59.425 41.320 59.725 ;
      RECT 40.950 67.425 41.320 67.725 ;
      RECT 43.635 9.415 44.135 10.315 ;
      RECT 44.495 11.725 48.775 16.005 ;
      RECT 44.495 19.725 49.995 24.005 ;
      RECT 44.495 27.725 48.775 32.005 ;
      RECT 44.495 35.725 48.775 40.005 ;
      RECT 44.495 43.725 48.775 48.005 ;
      RECT 44.495 51.725 48.775 56.005 ;
      RECT 44.495 59.725 48.775 64.005 ;
      RECT 44.495 67.725 48.775 72.005 ;
      RECT 46.450 11.425 46.820 11.725 ;
      RECT 46.450 27.425 46.820 27.725 ;
      RECT 46.450 35.425 46.820 35.725 ;
      RECT 46.450 43.425 46.820 43.725 ;
      RECT 46.450 51.425 46.820 51.725 ;
      RECT 46.450 59.425 46.820 59.725 ;
      RECT 46.450 67.425 46.820 67.725 ;
      RECT 49.995 8.005 54.275 75.725 ;
      RECT 58.795 3.725 101.575 8.005 ;
      RECT 58.795 8.005 63.075 75.725 ;
      RECT 58.795 75.725 101.575 80.005 ;
      RECT 63.075 19.725 68.575 24.005 ;
      RECT 64.295 11.725 68.575 16.005 ;
      RECT 64.295 27.725 68.575 32.005 ;
      RECT 64.295 35.725 68.575 40.005 ;
      RECT 64.295 43.725 68.575 48.005 ;
      RECT 64.295 51.725 68.575 56.005 ;
      RECT 64.295 59.725 68.575 64.005 ;
      RECT 64.295 67.725 68.575 72.005 ;
      RECT 66.250 11.425 66.620 11.725 ;
      RECT 66.250 27.425 66.620 27.725 ;
      RECT 66.250 35.425 66.620 35.725 ;
      RECT 66.250 43.425 66.620 43.725 ;
      RECT 66.250 51.425 66.620 51.725 ;
      RECT 66.250 59.425 66.620 59.725 ;
      RECT 66.250 67.425 66.620 67.725 ;
      RECT 68.935 9.415 69.435 10.315 ;
      RECT 69.795 11.725 74.075 16.005 ;
      RECT 69.795 19.725 74.075 24.005 ;
      RECT 69.795 27.725 74.075 32.005 ;
      RECT 69.795 35.725 74.075 40.005 ;
      RECT 69.795 43.725 74.075 48.005 ;
      RECT 69.795 51.725 74.075 56.005 ;
      RECT 69.795 59.725 74.075 64.005 ;
      RECT 69.795 67.725 74.075 72.005 ;
      RECT 71.750 11.425 72.120 11.725 ;
      RECT 71.750 19.425 72.120 19.725 ;
      RECT 71.750 27.425 72.120 27.725 ;
      RECT 71.750 35.425 72.120 35.725 ;
      RECT 71.750 43.425 72.120 43.725 ;
      RECT 71.750 51.425 72.120 51.725 ;
      RECT 71.750 59.425 72.120 59.725 ;
      RECT 71.750 67.425 72.120 67.725 ;
      RECT 74.435 73.415 74.935 74.315 ;
      RECT 75.295 11.725 79.575 16.005 ;
      RECT 75.295 19.725 79.575 24.005 ;
      RECT 75.295 27.725 79.575 32.005 ;
      RECT 75.295 35.725 79.575 40.005 ;
      RECT 75.295 43.725 79.575 48.005 ;
      RECT 75.295 51.725 79.575 56.005 ;
      RECT 75.295 59.725 79.575 64.005 ;
      RECT 75.295 67.725 79.575 72.005 ;
      RECT 77.250 11.425 77.620 11.725 ;
      RECT 77.250 19.425 77.620 19.725 ;
      RECT 77.250 27.425 77.620 27.725 ;
      RECT 77.250 35.425 77.620 35.725 ;
      RECT 77.250 43.425 77.620 43.725 ;
      RECT 77.250 51.425 77.620 51.725 ;
      RECT 77.250 59.425 77.620 59.725 ;
      RECT 77.250 67.425 77.620 67.725 ;
      RECT 80.795 11.725 85.075 16.005 ;
      RECT 80.795 19.725 85.075 24.005 ;
      RECT 80.795 27.725 85.075 32.005 ;
      RECT 80.795 35.725 85.075 40.005 ;
      RECT 80.795 43.725 85.075 48.005 ;
      RECT 80.795 51.725 85.075 56.005 ;
      RECT 80.795 59.725 85.075 64.005 ;
      RECT 80.795 67.725 85.075 72.005 ;
      RECT 82.750 11.425 83.120 11.725 ;
      RECT 82.750 19.425 83.120 19.725 ;
      RECT 82.750 27.425 83.120 27.725 ;
      RECT 82.750 35.425 83.120 35.725 ;
      RECT 82.750 43.425 83.120 43.725 ;
      RECT 82.750 51.425 83.120 51.725 ;
      RECT 82.750 59.425 83.120 59.725 ;
      RECT 82.750 67.425 83.120 67.725 ;
      RECT 82.750 80.005 83.120 80.305 ;
      RECT 85.435 9.415 85.935 10.315 ;
      RECT 86.295 11.725 90.575 16.005 ;
      RECT 86.295 19.725 90.575 24.005 ;
      RECT 86.295 27.725 90.575 32.005 ;
      RECT 86.295 35.725 90.575 40.005 ;
      RECT 86.295 43.725 90.575 48.005 ;
      RECT 86.295 51.725 90.575 56.005 ;
      RECT 86.295 59.725 90.575 64.005 ;
      RECT 86.295 67.725 90.575 72.005 ;
      RECT 88.250 11.425 88.620 11.725 ;
      RECT 88.250 19.425 88.620 19.725 ;
      RECT 88.250 27.425 88.620 27.725 ;
      RECT 88.250 35.425 88.620 35.725 ;
      RECT 88.250 43.425 88.620 43.725 ;
      RECT 88.250 51.425 88.620 51.725 ;
      RECT 88.250 59.425 88.620 59.725 ;
      RECT 88.250 67.425 88.620 67.725 ;
      RECT 90.935 73.415 91.435 74.315 ;
      RECT 91.795 8.005 96.075 11.725 ;
      RECT 91.795 11.725 97.295 16.005 ;
      RECT 91.795 19.725 96.075 24.005 ;
      RECT 91.795 27.725 96.075 32.005 ;
      RECT 91.795 35.725 96.075 40.005 ;
      RECT 91.795 43.725 96.075 48.005 ;
      RECT 91.795 51.725 96.075 56.005 ;
      RECT 91.795 59.725 97.295 64.005 ;
      RECT 91.795 67.725 96.075 72.005 ;
      RECT 93.750 19.425 94.120 19.725 ;
      RECT 93.750 27.425 94.120 27.725 ;
      RECT 93.750 35.425 94.120 35.725 ;
      RECT 93.750 43.425 94.120 43.725 ;
      RECT 93.750 51.425 94.120 51.725 ;
      RECT 93.750 67.425 94.120 67.725 ;
      RECT 93.750 80.005 94.120 80.305 ;
      RECT 97.295 8.005 101.575 75.725 ;
    LAYER met4 ;
      RECT 11.635 3.865 50.135 7.865 ;
      RECT 11.635 7.865 15.635 11.865 ;
      RECT 11.635 11.865 15.635 16.865 ;
      RECT 11.635 16.865 50.135 18.065 ;
      RECT 11.635 18.065 15.635 65.665 ;
      RECT 11.635 65.665 50.135 66.865 ;
      RECT 11.635 66.865 15.635 75.865 ;
      RECT 11.635 75.865 50.135 79.865 ;
      RECT 15.635 11.865 17.135 15.865 ;
      RECT 15.635 59.865 21.135 63.865 ;
      RECT 16.035 18.465 49.735 19.465 ;
      RECT 16.035 19.465 44.235 24.265 ;
      RECT 16.035 24.265 49.735 41.365 ;
      RECT 16.035 41.365 54.535 42.365 ;
      RECT 16.035 42.365 49.735 59.465 ;
      RECT 16.035 64.265 49.735 65.265 ;
      RECT 17.135 7.865 21.135 15.865 ;
      RECT 17.135 67.865 32.135 71.865 ;
      RECT 21.535 59.465 49.735 64.265 ;
      RECT 21.635 71.865 22.135 73.770 ;
      RECT 22.635 11.865 37.635 15.865 ;
      RECT 27.135 9.960 27.635 11.865 ;
      RECT 33.635 67.865 48.635 71.865 ;
      RECT 38.135 71.865 38.635 73.770 ;
      RECT 39.135 11.865 48.635 15.865 ;
      RECT 43.635 9.960 44.135 11.865 ;
      RECT 44.635 19.865 50.135 23.865 ;
      RECT 50.135 3.865 54.135 39.765 ;
      RECT 50.135 39.765 62.935 40.965 ;
      RECT 50.135 42.765 52.935 79.865 ;
      RECT 52.935 42.765 54.135 83.230 ;
      RECT 54.535 41.365 55.535 82.730 ;
      RECT 55.935 40.965 57.135 83.230 ;
      RECT 57.535 41.365 63.335 42.365 ;
      RECT 57.535 42.365 58.535 82.730 ;
      RECT 58.935 3.865 101.435 7.865 ;
      RECT 58.935 7.865 62.935 16.865 ;
      RECT 58.935 16.865 97.435 18.065 ;
      RECT 58.935 18.065 62.935 39.765 ;
      RECT 58.935 42.765 62.935 65.665 ;
      RECT 58.935 65.665 97.435 66.865 ;
      RECT 58.935 66.865 62.935 75.865 ;
      RECT 58.935 75.865 60.135 83.230 ;
      RECT 60.135 75.865 101.435 79.865 ;
      RECT 62.935 19.865 68.435 23.865 ;
      RECT 63.335 18.465 97.035 19.465 ;
      RECT 63.335 24.265 68.835 65.265 ;
      RECT 64.435 11.865 73.935 15.865 ;
      RECT 64.435 67.865 79.435 71.865 ;
      RECT 68.835 19.465 91.535 64.265 ;
      RECT 68.835 64.265 97.035 65.265 ;
      RECT 68.935 9.960 69.435 11.865 ;
      RECT 74.435 71.865 74.935 73.770 ;
      RECT 75.435 11.865 90.435 15.865 ;
      RECT 80.935 67.865 95.935 71.865 ;
      RECT 85.435 9.960 85.935 11.865 ;
      RECT 90.935 71.865 91.435 73.770 ;
      RECT 91.535 19.465 97.035 59.465 ;
      RECT 91.935 7.865 95.935 11.865 ;
      RECT 91.935 11.865 97.435 15.865 ;
      RECT 91.935 59.865 97.435 63.865 ;
      RECT 97.435 7.865 101.435 75.865 ;
    LAYER met5 ;
      RECT 11.635 15.815 101.435 19.915 ;
      RECT 11.635 23.815 101.435 27.915 ;
      RECT 11.635 31.815 101.435 35.915 ;
      RECT 11.635 39.815 101.435 43.915 ;
      RECT 11.635 47.815 101.435 51.915 ;
      RECT 11.635 55.815 101.435 59.915 ;
      RECT 11.635 63.815 101.435 67.915 ;
      RECT 15.585 19.915 17.185 23.815 ;
      RECT 15.585 27.915 17.185 31.815 ;
      RECT 15.585 35.915 17.185 39.815 ;
      RECT 15.585 43.915 17.185 47.815 ;
      RECT 15.585 51.915 17.185 55.815 ;
      RECT 15.585 59.915 17.185 63.815 ;
      RECT 21.085 19.915 22.685 23.815 ;
      RECT 21.085 27.915 22.685 31.815 ;
      RECT 21.085 35.915 22.685 39.815 ;
      RECT 21.085 43.915 22.685 47.815 ;
      RECT 21.085 51.915 22.685 55.815 ;
      RECT 21.085 59.915 22.685 63.815 ;
      RECT 26.585 19.915 28.185 23.815 ;
      RECT 26.585 27.915 28.185 31.815 ;
      RECT 26.585 35.915 28.185 39.815 ;
      RECT 26.585 43.915 28.185 47.815 ;
      RECT 26.585 51.915 28.185 55.815 ;
      RECT 26.585 59.915 28.185 63.815 ;
      RECT 32.085 19.915 33.685 23.815 ;
      RECT 32.085 27.915 33.685 31.815 ;
      RECT 32.085 35.915 33.685 39.815 ;
      RECT 32.085 43.915 33.685 47.815 ;
      RECT 32.085 51.915 33.685 55.815 ;
      RECT 32.085 59.915 33.685 63.815 ;
      RECT 37.585 19.915 39.185 23.815 ;
      RECT 37.585 27.915 39.185 31.815 ;
      RECT 37.585 35.915 39.185 39.815 ;
      RECT 37.585 43.915 39.185 47.815 ;
      RECT 37.585 51.915 39.185 55.815 ;
      RECT 37.585 59.915 39.185 63.815 ;
      RECT 43.085 19.915 44.685 23.815 ;
      RECT 43.085 27.915 44.685 31.815 ;
      RECT 43.085 35.915 44.685 39.815 ;
      RECT 43.085 43.915 44.685 47.815 ;
      RECT 43.085 51.915 44.685 55.815 ;
      RECT 43.085 59.915 44.685 63.815 ;
      RECT 48.585 19.915 50.185 23.815 ;
      RECT 48.585 27.915 50.185 31.815 ;
      RECT 48.585 35.915 50.185 39.815 ;
      RECT 48.585 43.915 50.185 47.815 ;
      RECT 48.585 51.915 50.185 55.815 ;
      RECT 48.585 59.915 50.185 63.815 ;
      RECT 54.485 19.915 58.585 23.815 ;
      RECT 54.485 27.915 58.585 31.815 ;
      RECT 54.485 35.915 58.585 39.815 ;
      RECT 54.485 43.915 58.585 47.815 ;
      RECT 54.485 51.915 58.585 55.815 ;
      RECT 54.485 59.915 58.585 63.815 ;
      RECT 54.485 67.915 58.585 83.230 ;
      RECT 62.885 19.915 64.485 23.815 ;
      RECT 62.885 27.915 64.485 31.815 ;
      RECT 62.885 35.915 64.485 39.815 ;
      RECT 62.885 43.915 64.485 47.815 ;
      RECT 62.885 51.915 64.485 55.815 ;
      RECT 62.885 59.915 64.485 63.815 ;
      RECT 68.385 19.915 69.985 23.815 ;
      RECT 68.385 27.915 69.985 31.815 ;
      RECT 68.385 35.915 69.985 39.815 ;
      RECT 68.385 43.915 69.985 47.815 ;
      RECT 68.385 51.915 69.985 55.815 ;
      RECT 68.385 59.915 69.985 63.815 ;
      RECT 73.885 19.915 75.485 23.815 ;
      RECT 73.885 27.915 75.485 31.815 ;
      RECT 73.885 35.915 75.485 39.815 ;
      RECT 73.885 43.915 75.485 47.815 ;
      RECT 73.885 51.915 75.485 55.815 ;
      RECT 73.885 59.915 75.485 63.815 ;
      RECT 79.385 19.915 80.985 23.815 ;
      RECT 79.385 27.915 80.985 31.815 ;
      RECT 79.385 35.915 80.985 39.815 ;
      RECT 79.385 43.915 80.985 47.815 ;
      RECT 79.385 51.915 80.985 55.815 ;
      RECT 79.385 59.915 80.985 63.815 ;
      RECT 84.885 19.915 86.485 23.815 ;
      RECT 84.885 27.915 86.485 31.815 ;
      RECT 84.885 35.915 86.485 39.815 ;
      RECT 84.885 43.915 86.485 47.815 ;
      RECT 84.885 51.915 86.485 55.815 ;
      RECT 84.885 59.915 86.485 63.815 ;
      RECT 90.385 19.915 91.985 23.815 ;
      RECT 90.385 27.915 91.985 31.815 ;
      RECT 90.385 35.915 91.985 39.815 ;
      RECT 90.385 43.915 91.985 47.815 ;
      RECT 90.385 51.915 91.985 55.815 ;
      RECT 90.385 59.915 91.985 63.815 ;
      RECT 95.885 19.915 97.485 23.815 ;
      RECT 95.885 27.915 97.485 31.815 ;
      RECT 95.885 35.915 97.485 39.815 ;
      RECT 95.885 43.915 97.485 47.815 ;
      RECT 95.885 51.915 97.485 55.815 ;
      RECT 95.885 59.915 97.485 63.815 ;
  END
END sar10_cdac

END LIBRARY
