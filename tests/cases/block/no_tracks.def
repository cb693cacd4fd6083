# Hand-written test input for egret block access: a DEF with no Metal2 TRACKS, so the tracks come
# from the options. The Via1 of pin A is at x = 2.4 um and that of pin Y at 2.88 um.
VERSION 5.8 ;
DESIGN access_test ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 19200 7560 ) ;
TRACKS X 960 DO 19 STEP 960 LAYER Metal1 ;
COMPONENTS 1 ;
    - u_a egret_inv_x1 + PLACED ( 3840 0 ) N ;
END COMPONENTS
NETS 2 ;
    - a ( u_a A ) + USE SIGNAL
      + ROUTED Metal2 ( 4800 0 ) ( * 2880 )
      NEW Metal1 ( 4800 2880 ) Via1_XY ;
    - y ( u_a Y ) + USE SIGNAL
      + ROUTED Metal2 ( 5760 5600 ) ( * 7560 )
      NEW Metal1 ( 5760 5600 ) Via1_YX ;
END NETS
END DESIGN
