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
  SIZE 130.270 BY 67.230 ;
  SYMMETRY X Y ;
  PIN TP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 63.135 66.730 64.135 67.230 ;
    END
  END TP
  PIN TN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 66.135 66.730 67.135 67.230 ;
    END
  END TN
  PIN BP8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.725 0.000 8.095 0.500 ;
    END
  END BP8
  PIN BP7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.125 0.000 7.495 0.500 ;
    END
  END BP7
  PIN BP6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.525 0.000 6.895 0.500 ;
    END
  END BP6
  PIN BP5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.925 0.000 6.295 0.500 ;
    END
  END BP5
  PIN BP4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.325 0.000 5.695 0.500 ;
    END
  END BP4
  PIN BP3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.725 0.000 5.095 0.500 ;
    END
  END BP3
  PIN BP2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.125 0.000 4.495 0.500 ;
    END
  END BP2
  PIN BP1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.525 0.000 3.895 0.500 ;
    END
  END BP1
  PIN BP0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.925 0.000 3.295 0.500 ;
    END
  END BP0
  PIN BPS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.325 0.000 2.695 0.500 ;
    END
  END BPS
  PIN BPT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.725 0.000 2.095 0.500 ;
    END
  END BPT
  PIN LP1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 52.235 66.730 52.735 67.230 ;
    END
  END LP1
  PIN LP2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 41.235 66.730 41.735 67.230 ;
    END
  END LP2
  PIN LP3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 30.235 66.730 30.735 67.230 ;
    END
  END LP3
  PIN LP4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 19.235 66.730 19.735 67.230 ;
    END
  END LP4
  PIN BN8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 122.175 0.000 122.545 0.500 ;
    END
  END BN8
  PIN BN7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 122.775 0.000 123.145 0.500 ;
    END
  END BN7
  PIN BN6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 123.375 0.000 123.745 0.500 ;
    END
  END BN6
  PIN BN5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 123.975 0.000 124.345 0.500 ;
    END
  END BN5
  PIN BN4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 124.575 0.000 124.945 0.500 ;
    END
  END BN4
  PIN BN3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 125.175 0.000 125.545 0.500 ;
    END
  END BN3
  PIN BN2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 125.775 0.000 126.145 0.500 ;
    END
  END BN2
  PIN BN1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 126.375 0.000 126.745 0.500 ;
    END
  END BN1
  PIN BN0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 126.975 0.000 127.345 0.500 ;
    END
  END BN0
  PIN BNS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 127.575 0.000 127.945 0.500 ;
    END
  END BNS
  PIN BNT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 128.175 0.000 128.545 0.500 ;
    END
  END BNT
  PIN LN1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 77.535 66.730 78.035 67.230 ;
    END
  END LN1
  PIN LN2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 88.535 66.730 89.035 67.230 ;
    END
  END LN2
  PIN LN3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 99.535 66.730 100.035 67.230 ;
    END
  END LN3
  PIN LN4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 110.535 66.730 111.035 67.230 ;
    END
  END LN4
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 64.135 1.125 66.135 1.725 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.125 1.125 130.145 1.725 ;
      RECT 0.125 1.725 0.725 65.505 ;
      RECT 0.125 65.505 129.545 66.105 ;
      RECT 129.545 1.725 130.145 66.105 ;
    LAYER met1 ;
      RECT 0.125 1.125 64.135 1.725 ;
      RECT 0.125 1.725 0.725 65.505 ;
      RECT 0.125 65.505 129.545 66.105 ;
      RECT 1.750 41.205 22.395 41.525 ;
      RECT 2.350 18.125 33.395 18.445 ;
      RECT 2.950 41.665 27.895 41.985 ;
      RECT 3.550 42.125 33.395 42.445 ;
      RECT 4.150 42.585 38.895 42.905 ;
      RECT 4.750 43.045 44.395 43.365 ;
      RECT 5.350 26.585 38.895 26.905 ;
      RECT 5.950 18.585 44.395 18.905 ;
      RECT 5.950 26.125 27.895 26.445 ;
      RECT 6.550 10.125 33.395 10.445 ;
      RECT 6.550 34.585 49.895 34.905 ;
      RECT 7.150 11.045 55.395 11.365 ;
      RECT 7.150 34.125 44.395 34.445 ;
      RECT 7.750 10.585 44.395 10.905 ;
      RECT 7.750 19.045 55.395 19.365 ;
      RECT 7.750 27.045 55.395 27.365 ;
      RECT 7.750 35.045 55.395 35.365 ;
      RECT 66.135 1.125 130.145 1.725 ;
      RECT 74.875 11.045 123.120 11.365 ;
      RECT 74.875 19.045 122.520 19.365 ;
      RECT 74.875 27.045 122.520 27.365 ;
      RECT 74.875 35.045 122.520 35.365 ;
      RECT 80.375 34.585 123.720 34.905 ;
      RECT 85.875 10.585 122.520 10.905 ;
      RECT 85.875 18.585 124.320 18.905 ;
      RECT 85.875 34.125 123.120 34.445 ;
      RECT 85.875 43.045 125.520 43.365 ;
      RECT 91.375 26.585 124.920 26.905 ;
      RECT 91.375 42.585 126.120 42.905 ;
      RECT 96.875 10.125 123.720 10.445 ;
      RECT 96.875 18.125 127.920 18.445 ;
      RECT 96.875 42.125 126.720 42.445 ;
      RECT 102.375 26.125 124.320 26.445 ;
      RECT 102.375 41.665 127.320 41.985 ;
      RECT 107.875 41.205 128.520 41.525 ;
      RECT 129.545 1.725 130.145 66.105 ;
    LAYER met2 ;
      RECT 1.725 0.500 2.095 41.525 ;
      RECT 2.325 0.500 2.695 18.445 ;
      RECT 2.925 0.500 3.295 41.985 ;
      RECT 3.525 0.500 3.895 42.445 ;
      RECT 4.125 0.500 4.495 42.905 ;
      RECT 4.725 0.500 5.095 43.365 ;
      RECT 5.325 0.500 5.695 26.905 ;
      RECT 5.925 0.500 6.295 26.445 ;
      RECT 6.525 0.500 6.895 34.905 ;
      RECT 7.125 0.500 7.495 34.445 ;
      RECT 7.725 0.500 8.095 35.365 ;
      RECT 11.050 63.930 11.420 65.975 ;
      RECT 16.550 10.585 16.920 11.800 ;
      RECT 16.550 19.045 16.920 19.800 ;
      RECT 16.550 27.045 16.920 27.800 ;
      RECT 16.550 34.125 16.920 35.800 ;
      RECT 16.550 63.930 16.920 65.975 ;
      RECT 22.050 10.125 22.420 11.800 ;
      RECT 22.050 19.045 22.420 19.800 ;
      RECT 22.050 27.045 22.420 27.800 ;
      RECT 22.050 34.125 22.420 35.800 ;
      RECT 22.050 41.205 22.420 43.800 ;
      RECT 22.050 63.930 22.420 65.975 ;
      RECT 27.550 11.045 27.920 11.800 ;
      RECT 27.550 19.045 27.920 19.800 ;
      RECT 27.550 26.125 27.920 27.800 ;
      RECT 27.550 35.045 27.920 35.800 ;
      RECT 27.550 41.665 27.920 43.800 ;
      RECT 27.550 63.930 27.920 65.975 ;
      RECT 33.050 10.125 33.420 11.800 ;
      RECT 33.050 18.125 33.420 19.800 ;
      RECT 33.050 27.045 33.420 27.800 ;
      RECT 33.050 34.125 33.420 35.800 ;
      RECT 33.050 42.125 33.420 43.800 ;
      RECT 33.050 63.930 33.420 65.975 ;
      RECT 38.550 11.045 38.920 11.800 ;
      RECT 38.550 19.045 38.920 19.800 ;
      RECT 38.550 26.585 38.920 27.800 ;
      RECT 38.550 34.585 38.920 35.800 ;
      RECT 38.550 42.585 38.920 43.800 ;
      RECT 38.550 63.930 38.920 65.975 ;
      RECT 44.050 10.585 44.420 11.800 ;
      RECT 44.050 18.585 44.420 19.800 ;
      RECT 44.050 27.045 44.420 27.800 ;
      RECT 44.050 34.125 44.420 35.800 ;
      RECT 44.050 43.045 44.420 43.800 ;
      RECT 44.050 63.930 44.420 65.975 ;
      RECT 49.550 11.045 49.920 11.800 ;
      RECT 49.550 19.045 49.920 19.800 ;
      RECT 49.550 27.045 49.920 27.800 ;
      RECT 49.550 34.585 49.920 35.800 ;
      RECT 49.550 63.930 49.920 65.975 ;
      RECT 55.050 11.045 55.420 11.800 ;
      RECT 55.050 19.045 55.420 19.800 ;
      RECT 55.050 27.045 55.420 27.800 ;
      RECT 55.050 35.045 55.420 35.800 ;
      RECT 55.050 63.930 55.420 65.975 ;
      RECT 60.550 63.930 60.920 65.975 ;
      RECT 69.350 63.930 69.720 65.975 ;
      RECT 74.850 11.045 75.220 11.800 ;
      RECT 74.850 19.045 75.220 19.800 ;
      RECT 74.850 27.045 75.220 27.800 ;
      RECT 74.850 35.045 75.220 35.800 ;
      RECT 74.850 63.930 75.220 65.975 ;
      RECT 80.350 11.045 80.720 11.800 ;
      RECT 80.350 19.045 80.720 19.800 ;
      RECT 80.350 27.045 80.720 27.800 ;
      RECT 80.350 34.585 80.720 35.800 ;
      RECT 80.350 63.930 80.720 65.975 ;
      RECT 85.850 10.585 86.220 11.800 ;
      RECT 85.850 18.585 86.220 19.800 ;
      RECT 85.850 27.045 86.220 27.800 ;
      RECT 85.850 34.125 86.220 35.800 ;
      RECT 85.850 43.045 86.220 43.800 ;
      RECT 85.850 63.930 86.220 65.975 ;
      RECT 91.350 11.045 91.720 11.800 ;
      RECT 91.350 19.045 91.720 19.800 ;
      RECT 91.350 26.585 91.720 27.800 ;
      RECT 91.350 34.585 91.720 35.800 ;
      RECT 91.350 42.585 91.720 43.800 ;
      RECT 91.350 63.930 91.720 65.975 ;
      RECT 96.850 10.125 97.220 11.800 ;
      RECT 96.850 18.125 97.220 19.800 ;
      RECT 96.850 27.045 97.220 27.800 ;
      RECT 96.850 34.125 97.220 35.800 ;
      RECT 96.850 42.125 97.220 43.800 ;
      RECT 96.850 63.930 97.220 65.975 ;
      RECT 102.350 11.045 102.720 11.800 ;
      RECT 102.350 19.045 102.720 19.800 ;
      RECT 102.350 26.125 102.720 27.800 ;
      RECT 102.350 35.045 102.720 35.800 ;
      RECT 102.350 41.665 102.720 43.800 ;
      RECT 102.350 63.930 102.720 65.975 ;
      RECT 107.850 10.125 108.220 11.800 ;
      RECT 107.850 19.045 108.220 19.800 ;
      RECT 107.850 27.045 108.220 27.800 ;
      RECT 107.850 34.125 108.220 35.800 ;
      RECT 107.850 41.205 108.220 43.800 ;
      RECT 107.850 63.930 108.220 65.975 ;
      RECT 113.350 10.585 113.720 11.800 ;
      RECT 113.350 19.045 113.720 19.800 ;
      RECT 113.350 27.045 113.720 27.800 ;
      RECT 113.350 34.125 113.720 35.800 ;
      RECT 113.350 63.930 113.720 65.975 ;
      RECT 118.850 63.930 119.220 65.975 ;
      RECT 122.175 0.500 122.545 35.365 ;
      RECT 122.775 0.500 123.145 34.445 ;
      RECT 123.375 0.500 123.745 34.905 ;
      RECT 123.975 0.500 124.345 26.445 ;
      RECT 124.575 0.500 124.945 26.905 ;
      RECT 125.175 0.500 125.545 43.365 ;
      RECT 125.775 0.500 126.145 42.905 ;
      RECT 126.375 0.500 126.745 42.445 ;
      RECT 126.975 0.500 127.345 41.985 ;
      RECT 127.575 0.500 127.945 18.445 ;
      RECT 128.175 0.500 128.545 41.525 ;
    LAYER met3 ;
      RECT 9.095 3.725 62.875 8.005 ;
      RECT 9.095 8.005 13.375 41.265 ;
      RECT 9.095 41.265 58.595 42.465 ;
      RECT 9.095 42.465 13.375 48.005 ;
      RECT 9.095 48.005 13.375 51.725 ;
      RECT 9.095 51.725 14.595 56.005 ;
      RECT 9.095 56.005 13.375 59.725 ;
      RECT 9.095 59.725 18.875 64.005 ;
      RECT 11.050 64.005 11.420 64.305 ;
      RECT 13.375 43.725 18.875 48.005 ;
      RECT 14.595 11.725 18.875 16.005 ;
      RECT 14.595 19.725 18.875 24.005 ;
      RECT 14.595 27.725 18.875 32.005 ;
      RECT 14.595 35.725 18.875 40.005 ;
      RECT 14.595 48.005 18.875 59.725 ;
      RECT 16.550 11.425 16.920 11.725 ;
      RECT 16.550 19.425 16.920 19.725 ;
      RECT 16.550 27.425 16.920 27.725 ;
      RECT 16.550 35.425 16.920 35.725 ;
      RECT 16.550 64.005 16.920 64.305 ;
      RECT 20.095 11.725 24.375 16.005 ;
      RECT 20.095 19.725 24.375 24.005 ;
      RECT 20.095 27.725 24.375 32.005 ;
      RECT 20.095 35.725 24.375 40.005 ;
      RECT 20.095 43.725 24.375 48.005 ;
      RECT 20.095 51.725 29.875 56.005 ;
      RECT 20.095 59.725 29.875 64.005 ;
      RECT 22.050 11.425 22.420 11.725 ;
      RECT 22.050 19.425 22.420 19.725 ;
      RECT 22.050 27.425 22.420 27.725 ;
      RECT 22.050 35.425 22.420 35.725 ;
      RECT 22.050 43.425 22.420 43.725 ;
      RECT 22.050 64.005 22.420 64.305 ;
      RECT 23.635 50.165 24.135 51.725 ;
      RECT 25.595 11.725 29.875 16.005 ;
      RECT 25.595 19.725 29.875 24.005 ;
      RECT 25.595 27.725 29.875 32.005 ;
      RECT 25.595 35.725 29.875 40.005 ;
      RECT 25.595 43.725 29.875 48.005 ;
      RECT 27.550 11.425 27.920 11.725 ;
      RECT 27.550 19.425 27.920 19.725 ;
      RECT 27.550 27.425 27.920 27.725 ;
      RECT 27.550 35.425 27.920 35.725 ;
      RECT 27.550 43.425 27.920 43.725 ;
      RECT 27.550 64.005 27.920 64.305 ;
      RECT 31.095 11.725 35.375 16.005 ;
      RECT 31.095 19.725 35.375 24.005 ;
      RECT 31.095 27.725 35.375 32.005 ;
      RECT 31.095 35.725 35.375 40.005 ;
      RECT 31.095 43.725 35.375 48.005 ;
      RECT 31.095 51.725 40.875 56.005 ;
      RECT 31.095 59.725 40.875 64.005 ;
      RECT 33.050 11.425 33.420 11.725 ;
      RECT 33.050 19.425 33.420 19.725 ;
      RECT 33.050 27.425 33.420 27.725 ;
      RECT 33.050 35.425 33.420 35.725 ;
      RECT 33.050 43.425 33.420 43.725 ;
      RECT 33.050 64.005 33.420 64.305 ;
      RECT 34.635 50.165 35.135 51.725 ;
      RECT 36.595 11.725 40.875 16.005 ;
      RECT 36.595 19.725 40.875 24.005 ;
      RECT 36.595 27.725 40.875 32.005 ;
      RECT 36.595 35.725 40.875 40.005 ;
      RECT 36.595 43.725 40.875 48.005 ;
      RECT 38.550 11.425 38.920 11.725 ;
      RECT 38.550 19.425 38.920 19.725 ;
      RECT 38.550 27.425 38.920 27.725 ;
      RECT 38.550 35.425 38.920 35.725 ;
      RECT 38.550 43.425 38.920 43.725 ;
      RECT 38.550 64.005 38.920 64.305 ;
      RECT 42.095 11.725 46.375 16.005 ;
      RECT 42.095 19.725 46.375 24.005 ;
      RECT 42.095 27.725 46.375 32.005 ;
      RECT 42.095 35.725 46.375 40.005 ;
      RECT 42.095 43.725 46.375 48.005 ;
      RECT 42.095 51.725 51.875 56.005 ;
      RECT 42.095 59.725 51.875 64.005 ;
      RECT 44.050 11.425 44.420 11.725 ;
      RECT 44.050 19.425 44.420 19.725 ;
      RECT 44.050 27.425 44.420 27.725 ;
      RECT 44.050 35.425 44.420 35.725 ;
      RECT 44.050 43.425 44.420 43.725 ;
      RECT 44.050 64.005 44.420 64.305 ;
      RECT 45.635 50.165 46.135 51.725 ;
      RECT 47.595 11.725 51.875 16.005 ;
      RECT 47.595 19.725 51.875 24.005 ;
      RECT 47.595 27.725 51.875 32.005 ;
      RECT 47.595 35.725 51.875 40.005 ;
      RECT 47.595 43.725 57.375 48.005 ;
      RECT 49.485 48.005 49.985 49.765 ;
      RECT 49.550 11.425 49.920 11.725 ;
      RECT 49.550 19.425 49.920 19.725 ;
      RECT 49.550 27.425 49.920 27.725 ;
      RECT 49.550 35.425 49.920 35.725 ;
      RECT 49.550 64.005 49.920 64.305 ;
      RECT 53.095 11.725 57.375 16.005 ;
      RECT 53.095 19.725 57.375 24.005 ;
      RECT 53.095 27.725 57.375 32.005 ;
      RECT 53.095 35.725 57.375 40.005 ;
      RECT 53.095 51.725 58.595 56.005 ;
      RECT 53.095 56.005 57.375 59.725 ;
      RECT 53.095 59.725 62.875 64.005 ;
      RECT 54.985 48.005 55.485 49.765 ;
      RECT 55.050 11.425 55.420 11.725 ;
      RECT 55.050 19.425 55.420 19.725 ;
      RECT 55.050 27.425 55.420 27.725 ;
      RECT 55.050 35.425 55.420 35.725 ;
      RECT 55.050 64.005 55.420 64.305 ;
      RECT 58.595 8.005 62.875 59.725 ;
      RECT 60.550 64.005 60.920 64.305 ;
      RECT 67.395 3.725 121.175 8.005 ;
      RECT 67.395 8.005 71.675 41.265 ;
      RECT 67.395 41.265 116.895 42.465 ;
      RECT 67.395 42.465 71.675 51.725 ;
      RECT 67.395 51.725 72.895 56.005 ;
      RECT 67.395 56.005 71.675 59.725 ;
      RECT 67.395 59.725 77.175 64.005 ;
      RECT 69.350 64.005 69.720 64.305 ;
      RECT 72.895 11.725 77.175 16.005 ;
      RECT 72.895 19.725 77.175 24.005 ;
      RECT 72.895 27.725 77.175 32.005 ;
      RECT 72.895 35.725 77.175 40.005 ;
      RECT 72.895 43.725 82.675 48.005 ;
      RECT 72.895 51.725 77.175 59.725 ;
      RECT 74.785 48.005 75.285 49.765 ;
      RECT 74.850 11.425 75.220 11.725 ;
      RECT 74.850 19.425 75.220 19.725 ;
      RECT 74.850 27.425 75.220 27.725 ;
      RECT 74.850 35.425 75.220 35.725 ;
      RECT 74.850 64.005 75.220 64.305 ;
      RECT 78.395 11.725 82.675 16.005 ;
      RECT 78.395 19.725 82.675 24.005 ;
      RECT 78.395 27.725 82.675 32.005 ;
      RECT 78.395 35.725 82.675 40.005 ;
      RECT 78.395 51.725 88.175 56.005 ;
      RECT 78.395 59.725 88.175 64.005 ;
      RECT 80.285 48.005 80.785 49.765 ;
      RECT 80.350 11.425 80.720 11.725 ;
      RECT 80.350 19.425 80.720 19.725 ;
      RECT 80.350 27.425 80.720 27.725 ;
      RECT 80.350 35.425 80.720 35.725 ;
      RECT 80.350 64.005 80.720 64.305 ;
      RECT 83.895 11.725 88.175 16.005 ;
      RECT 83.895 19.725 88.175 24.005 ;
      RECT 83.895 27.725 88.175 32.005 ;
      RECT 83.895 35.725 88.175 40.005 ;
      RECT 83.895 43.725 88.175 48.005 ;
      RECT 84.135 50.165 84.635 51.725 ;
      RECT 85.850 11.425 86.220 11.725 ;
      RECT 85.850 19.425 86.220 19.725 ;
      RECT 85.850 27.425 86.220 27.725 ;
      RECT 85.850 35.425 86.220 35.725 ;
      RECT 85.850 43.425 86.220 43.725 ;
      RECT 85.850 64.005 86.220 64.305 ;
      RECT 89.395 11.725 93.675 16.005 ;
      RECT 89.395 19.725 93.675 24.005 ;
      RECT 89.395 27.725 93.675 32.005 ;
      RECT 89.395 35.725 93.675 40.005 ;
      RECT 89.395 43.725 93.675 48.005 ;
      RECT 89.395 51.725 99.175 56.005 ;
      RECT 89.395 59.725 99.175 64.005 ;
      RECT 91.350 11.425 91.720 11.725 ;
      RECT 91.350 19.425 91.720 19.725 ;
      RECT 91.350 27.425 91.720 27.725 ;
      RECT 91.350 35.425 91.720 35.725 ;
      RECT 91.350 43.425 91.720 43.725 ;
      RECT 91.350 64.005 91.720 64.305 ;
      RECT 94.895 11.725 99.175 16.005 ;
      RECT 94.895 19.725 99.175 24.005 ;
      RECT 94.895 27.725 99.175 32.005 ;
      RECT 94.895 35.725 99.175 40.005 ;
      RECT 94.895 43.725 99.175 48.005 ;
      RECT 95.135 50.165 95.635 51.725 ;
      RECT 96.850 11.425 97.220 11.725 ;
      RECT 96.850 19.425 97.220 19.725 ;
      RECT 96.850 27.425 97.220 27.725 ;
      RECT 96.850 35.425 97.220 35.725 ;
      RECT 96.850 43.425 97.220 43.725 ;
      RECT 96.850 64.005 97.220 64.305 ;
      RECT 100.395 11.725 104.675 16.005 ;
      RECT 100.395 19.725 104.675 24.005 ;
      RECT 100.395 27.725 104.675 32.005 ;
      RECT 100.395 35.725 104.675 40.005 ;
      RECT 100.395 43.725 104.675 48.005 ;
      RECT 100.395 51.725 110.175 56.005 ;
      RECT 100.395 59.725 110.175 64.005 ;
      RECT 102.350 11.425 102.720 11.725 ;
      RECT 102.350 19.425 102.720 19.725 ;
      RECT 102.350 27.425 102.720 27.725 ;
      RECT 102.350 35.425 102.720 35.725 ;
      RECT 102.350 43.425 102.720 43.725 ;
      RECT 102.350 64.005 102.720 64.305 ;
      RECT 105.895 11.725 110.175 16.005 ;
      RECT 105.895 19.725 110.175 24.005 ;
      RECT 105.895 27.725 110.175 32.005 ;
      RECT 105.895 35.725 110.175 40.005 ;
      RECT 105.895 43.725 110.175 48.005 ;
      RECT 106.135 50.165 106.635 51.725 ;
      RECT 107.850 11.425 108.220 11.725 ;
      RECT 107.850 19.425 108.220 19.725 ;
      RECT 107.850 27.425 108.220 27.725 ;
      RECT 107.850 35.425 108.220 35.725 ;
      RECT 107.850 43.425 108.220 43.725 ;
      RECT 107.850 64.005 108.220 64.305 ;
      RECT 111.395 11.725 115.675 16.005 ;
      RECT 111.395 19.725 115.675 24.005 ;
      RECT 111.395 27.725 115.675 32.005 ;
      RECT 111.395 35.725 115.675 40.005 ;
      RECT 111.395 43.725 116.895 48.005 ;
      RECT 111.395 48.005 115.675 51.725 ;
      RECT 111.395 51.725 116.895 56.005 ;
      RECT 111.395 56.005 115.675 59.725 ;
      RECT 111.395 59.725 121.175 64.005 ;
      RECT 113.350 11.425 113.720 11.725 ;
      RECT 113.350 19.425 113.720 19.725 ;
      RECT 113.350 27.425 113.720 27.725 ;
      RECT 113.350 35.425 113.720 35.725 ;
      RECT 113.350 64.005 113.720 64.305 ;
      RECT 116.895 8.005 121.175 59.725 ;
      RECT 118.850 64.005 119.220 64.305 ;
    LAYER met4 ;
      RECT 9.235 3.865 58.735 7.865 ;
      RECT 9.235 7.865 13.235 40.265 ;
      RECT 9.235 40.265 46.735 43.465 ;
      RECT 9.235 43.465 13.235 47.865 ;
      RECT 9.235 47.865 13.235 51.865 ;
      RECT 9.235 51.865 14.735 55.865 ;
      RECT 9.235 55.865 13.235 59.865 ;
      RECT 9.235 59.865 17.635 63.865 ;
      RECT 13.235 43.865 18.735 47.865 ;
      RECT 13.635 8.265 58.335 25.365 ;
      RECT 13.635 25.365 63.135 26.365 ;
      RECT 13.635 26.365 47.635 39.865 ;
      RECT 14.735 47.865 18.735 54.265 ;
      RECT 14.735 54.265 18.835 59.865 ;
      RECT 17.635 59.865 18.835 67.230 ;
      RECT 19.235 49.165 23.635 49.665 ;
      RECT 19.235 49.665 19.735 66.730 ;
      RECT 19.735 50.265 24.135 50.765 ;
      RECT 20.135 56.265 21.335 59.865 ;
      RECT 20.135 59.865 28.635 63.865 ;
      RECT 20.135 63.865 21.335 67.230 ;
      RECT 20.235 43.865 29.735 47.865 ;
      RECT 20.235 51.865 29.735 55.865 ;
      RECT 23.635 47.865 24.135 49.665 ;
      RECT 25.835 50.265 35.135 50.765 ;
      RECT 25.835 50.765 26.335 51.865 ;
      RECT 28.635 56.265 29.835 67.230 ;
      RECT 30.235 49.165 30.735 50.265 ;
      RECT 30.235 50.765 30.735 66.730 ;
      RECT 30.735 49.165 34.635 49.665 ;
      RECT 31.135 56.265 32.335 59.865 ;
      RECT 31.135 59.865 39.635 63.865 ;
      RECT 31.135 63.865 32.335 67.230 ;
      RECT 31.235 43.865 35.235 47.865 ;
      RECT 31.235 51.865 40.735 55.865 ;
      RECT 34.635 47.865 35.135 49.665 ;
      RECT 36.735 43.865 40.735 47.865 ;
      RECT 36.835 47.865 37.335 49.665 ;
      RECT 36.835 50.265 41.235 50.765 ;
      RECT 36.835 50.765 37.335 51.865 ;
      RECT 37.335 49.165 41.235 49.665 ;
      RECT 39.635 56.265 40.835 67.230 ;
      RECT 41.235 49.165 41.735 66.730 ;
      RECT 41.735 50.265 46.135 50.765 ;
      RECT 42.135 56.265 43.335 59.865 ;
      RECT 42.135 59.865 50.635 63.865 ;
      RECT 42.135 63.865 43.335 67.230 ;
      RECT 42.235 43.865 46.235 47.865 ;
      RECT 42.235 51.865 51.735 55.865 ;
      RECT 42.335 47.865 42.835 49.665 ;
      RECT 42.835 49.165 55.485 49.665 ;
      RECT 46.735 40.265 47.235 48.265 ;
      RECT 46.735 48.265 58.735 48.765 ;
      RECT 47.635 26.365 58.335 47.865 ;
      RECT 47.835 50.265 52.235 50.765 ;
      RECT 47.835 50.765 48.335 51.865 ;
      RECT 50.635 56.265 51.835 67.230 ;
      RECT 52.235 49.665 52.735 66.730 ;
      RECT 53.135 54.265 58.735 55.865 ;
      RECT 53.135 55.865 57.235 59.865 ;
      RECT 53.135 59.865 61.535 63.865 ;
      RECT 53.135 63.865 54.335 67.230 ;
      RECT 53.235 51.865 58.735 54.265 ;
      RECT 58.735 3.865 62.735 23.765 ;
      RECT 58.735 23.765 71.535 24.965 ;
      RECT 58.735 26.765 62.735 59.865 ;
      RECT 61.535 59.865 62.735 67.230 ;
      RECT 63.135 25.365 64.135 66.730 ;
      RECT 64.535 24.965 65.735 67.230 ;
      RECT 66.135 25.365 71.935 26.365 ;
      RECT 66.135 26.365 67.135 66.730 ;
      RECT 67.535 3.865 121.035 7.865 ;
      RECT 67.535 7.865 71.535 23.765 ;
      RECT 67.535 26.765 71.535 48.265 ;
      RECT 67.535 48.265 83.035 48.765 ;
      RECT 67.535 48.765 71.535 55.865 ;
      RECT 67.535 55.865 71.535 59.865 ;
      RECT 67.535 59.865 73.035 63.865 ;
      RECT 67.535 63.865 68.735 67.230 ;
      RECT 71.535 51.865 75.935 55.865 ;
      RECT 71.935 8.265 82.635 47.865 ;
      RECT 73.035 55.865 75.935 63.865 ;
      RECT 74.785 49.165 87.435 49.665 ;
      RECT 75.935 51.865 77.035 54.265 ;
      RECT 75.935 54.265 77.135 67.230 ;
      RECT 77.535 49.665 78.035 50.765 ;
      RECT 77.535 50.765 78.035 66.730 ;
      RECT 78.035 50.265 81.935 50.765 ;
      RECT 78.435 56.265 79.635 59.865 ;
      RECT 78.435 59.865 86.935 63.865 ;
      RECT 78.435 63.865 79.635 67.230 ;
      RECT 78.535 51.865 88.035 55.865 ;
      RECT 81.935 50.265 82.435 51.865 ;
      RECT 82.635 8.265 116.635 39.865 ;
      RECT 83.035 40.265 117.035 43.465 ;
      RECT 83.035 43.465 83.535 48.765 ;
      RECT 84.035 43.865 88.035 47.865 ;
      RECT 84.135 50.265 92.935 50.765 ;
      RECT 86.935 56.265 88.135 67.230 ;
      RECT 87.435 47.865 87.935 49.665 ;
      RECT 88.535 49.165 92.935 49.665 ;
      RECT 88.535 49.665 89.035 50.265 ;
      RECT 88.535 50.765 89.035 66.730 ;
      RECT 89.435 56.265 90.635 59.865 ;
      RECT 89.435 59.865 97.935 63.865 ;
      RECT 89.435 63.865 90.635 67.230 ;
      RECT 89.535 43.865 93.535 47.865 ;
      RECT 89.535 51.865 99.035 55.865 ;
      RECT 92.935 47.865 93.435 49.665 ;
      RECT 92.935 50.265 93.435 51.865 ;
      RECT 95.035 43.865 99.035 47.865 ;
      RECT 95.135 47.865 95.635 49.665 ;
      RECT 95.135 50.265 103.935 50.765 ;
      RECT 95.635 49.165 100.035 49.665 ;
      RECT 97.935 56.265 99.135 67.230 ;
      RECT 99.535 49.665 100.035 50.265 ;
      RECT 99.535 50.765 100.035 66.730 ;
      RECT 100.435 56.265 101.635 59.865 ;
      RECT 100.435 59.865 108.935 63.865 ;
      RECT 100.435 63.865 101.635 67.230 ;
      RECT 100.535 43.865 110.035 47.865 ;
      RECT 100.535 51.865 110.035 55.865 ;
      RECT 103.935 50.265 104.435 51.865 ;
      RECT 106.135 47.865 106.635 49.665 ;
      RECT 106.135 50.265 110.535 50.765 ;
      RECT 106.635 49.165 111.035 49.665 ;
      RECT 108.935 56.265 110.135 67.230 ;
      RECT 110.535 49.665 111.035 66.730 ;
      RECT 111.435 54.265 117.035 55.865 ;
      RECT 111.435 55.865 115.535 59.865 ;
      RECT 111.435 59.865 112.635 67.230 ;
      RECT 111.535 43.865 117.035 47.865 ;
      RECT 111.535 47.865 115.535 51.865 ;
      RECT 111.535 51.865 117.035 54.265 ;
      RECT 112.635 59.865 121.035 63.865 ;
      RECT 117.035 7.865 121.035 59.865 ;
    LAYER met5 ;
      RECT 9.235 7.815 121.035 11.915 ;
      RECT 9.235 15.815 121.035 19.915 ;
      RECT 9.235 23.815 121.035 27.915 ;
      RECT 9.235 31.815 121.035 35.915 ;
      RECT 9.235 39.815 121.035 43.915 ;
      RECT 9.235 47.815 121.035 51.915 ;
      RECT 9.235 55.815 121.035 59.915 ;
      RECT 13.185 11.915 14.785 15.815 ;
      RECT 13.185 19.915 14.785 23.815 ;
      RECT 13.185 27.915 14.785 31.815 ;
      RECT 13.185 35.915 14.785 39.815 ;
      RECT 13.185 43.915 14.785 47.815 ;
      RECT 13.185 51.915 14.785 55.815 ;
      RECT 18.685 11.915 20.285 15.815 ;
      RECT 18.685 19.915 20.285 23.815 ;
      RECT 18.685 27.915 20.285 31.815 ;
      RECT 18.685 35.915 20.285 39.815 ;
      RECT 18.685 43.915 20.285 47.815 ;
      RECT 18.685 51.915 20.285 55.815 ;
      RECT 18.685 59.915 20.285 67.230 ;
      RECT 24.185 11.915 25.785 15.815 ;
      RECT 24.185 19.915 25.785 23.815 ;
      RECT 24.185 27.915 25.785 31.815 ;
      RECT 24.185 35.915 25.785 39.815 ;
      RECT 24.185 43.915 25.785 47.815 ;
      RECT 24.185 51.915 25.785 55.815 ;
      RECT 29.685 11.915 31.285 15.815 ;
      RECT 29.685 19.915 31.285 23.815 ;
      RECT 29.685 27.915 31.285 31.815 ;
      RECT 29.685 35.915 31.285 39.815 ;
      RECT 29.685 43.915 31.285 47.815 ;
      RECT 29.685 51.915 31.285 55.815 ;
      RECT 29.685 59.915 31.285 67.230 ;
      RECT 35.185 11.915 36.785 15.815 ;
      RECT 35.185 19.915 36.785 23.815 ;
      RECT 35.185 27.915 36.785 31.815 ;
      RECT 35.185 35.915 36.785 39.815 ;
      RECT 35.185 43.915 36.785 47.815 ;
      RECT 35.185 51.915 36.785 55.815 ;
      RECT 40.685 11.915 42.285 15.815 ;
      RECT 40.685 19.915 42.285 23.815 ;
      RECT 40.685 27.915 42.285 31.815 ;
      RECT 40.685 35.915 42.285 39.815 ;
      RECT 40.685 43.915 42.285 47.815 ;
      RECT 40.685 51.915 42.285 55.815 ;
      RECT 40.685 59.915 42.285 67.230 ;
      RECT 46.185 11.915 47.785 15.815 ;
      RECT 46.185 19.915 47.785 23.815 ;
      RECT 46.185 27.915 47.785 31.815 ;
      RECT 46.185 35.915 47.785 39.815 ;
      RECT 46.185 43.915 47.785 47.815 ;
      RECT 46.185 51.915 47.785 55.815 ;
      RECT 51.685 11.915 53.285 15.815 ;
      RECT 51.685 19.915 53.285 23.815 ;
      RECT 51.685 27.915 53.285 31.815 ;
      RECT 51.685 35.915 53.285 39.815 ;
      RECT 51.685 43.915 53.285 47.815 ;
      RECT 51.685 51.915 53.285 55.815 ;
      RECT 51.685 59.915 53.285 67.230 ;
      RECT 57.185 11.915 58.785 15.815 ;
      RECT 57.185 19.915 58.785 23.815 ;
      RECT 57.185 27.915 58.785 31.815 ;
      RECT 57.185 35.915 58.785 39.815 ;
      RECT 57.185 43.915 58.785 47.815 ;
      RECT 57.185 51.915 58.785 55.815 ;
      RECT 63.085 11.915 67.185 15.815 ;
      RECT 63.085 19.915 67.185 23.815 ;
      RECT 63.085 27.915 67.185 31.815 ;
      RECT 63.085 35.915 67.185 39.815 ;
      RECT 63.085 43.915 67.185 47.815 ;
      RECT 63.085 51.915 67.185 55.815 ;
      RECT 63.085 59.915 67.185 67.230 ;
      RECT 71.485 11.915 73.085 15.815 ;
      RECT 71.485 19.915 73.085 23.815 ;
      RECT 71.485 27.915 73.085 31.815 ;
      RECT 71.485 35.915 73.085 39.815 ;
      RECT 71.485 43.915 73.085 47.815 ;
      RECT 71.485 51.915 73.085 55.815 ;
      RECT 76.985 11.915 78.585 15.815 ;
      RECT 76.985 19.915 78.585 23.815 ;
      RECT 76.985 27.915 78.585 31.815 ;
      RECT 76.985 35.915 78.585 39.815 ;
      RECT 76.985 43.915 78.585 47.815 ;
      RECT 76.985 51.915 78.585 55.815 ;
      RECT 76.985 59.915 78.585 67.230 ;
      RECT 82.485 11.915 84.085 15.815 ;
      RECT 82.485 19.915 84.085 23.815 ;
      RECT 82.485 27.915 84.085 31.815 ;
      RECT 82.485 35.915 84.085 39.815 ;
      RECT 82.485 43.915 84.085 47.815 ;
      RECT 82.485 51.915 84.085 55.815 ;
      RECT 87.985 11.915 89.585 15.815 ;
      RECT 87.985 19.915 89.585 23.815 ;
      RECT 87.985 27.915 89.585 31.815 ;
      RECT 87.985 35.915 89.585 39.815 ;
      RECT 87.985 43.915 89.585 47.815 ;
      RECT 87.985 51.915 89.585 55.815 ;
      RECT 87.985 59.915 89.585 67.230 ;
      RECT 93.485 11.915 95.085 15.815 ;
      RECT 93.485 19.915 95.085 23.815 ;
      RECT 93.485 27.915 95.085 31.815 ;
      RECT 93.485 35.915 95.085 39.815 ;
      RECT 93.485 43.915 95.085 47.815 ;
      RECT 93.485 51.915 95.085 55.815 ;
      RECT 98.985 11.915 100.585 15.815 ;
      RECT 98.985 19.915 100.585 23.815 ;
      RECT 98.985 27.915 100.585 31.815 ;
      RECT 98.985 35.915 100.585 39.815 ;
      RECT 98.985 43.915 100.585 47.815 ;
      RECT 98.985 51.915 100.585 55.815 ;
      RECT 98.985 59.915 100.585 67.230 ;
      RECT 104.485 11.915 106.085 15.815 ;
      RECT 104.485 19.915 106.085 23.815 ;
      RECT 104.485 27.915 106.085 31.815 ;
      RECT 104.485 35.915 106.085 39.815 ;
      RECT 104.485 43.915 106.085 47.815 ;
      RECT 104.485 51.915 106.085 55.815 ;
      RECT 109.985 11.915 111.585 15.815 ;
      RECT 109.985 19.915 111.585 23.815 ;
      RECT 109.985 27.915 111.585 31.815 ;
      RECT 109.985 35.915 111.585 39.815 ;
      RECT 109.985 43.915 111.585 47.815 ;
      RECT 109.985 51.915 111.585 55.815 ;
      RECT 109.985 59.915 111.585 67.230 ;
      RECT 115.485 11.915 117.085 15.815 ;
      RECT 115.485 19.915 117.085 23.815 ;
      RECT 115.485 27.915 117.085 31.815 ;
      RECT 115.485 35.915 117.085 39.815 ;
      RECT 115.485 43.915 117.085 47.815 ;
      RECT 115.485 51.915 117.085 55.815 ;
  END
END sar10_cdac

END LIBRARY
