# Hand-written test input for egret block access: Metal2 tracks at the kit platform's pitch of
# 0.42 um instead of 0.48 um. The Via1 of pin A is at x = 2.4 um, off those tracks.
VERSION 5.8 ;
DESIGN access_test ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 3780 ) ;
TRACKS X 420 DO 22 STEP 420 LAYER Metal2 ;
COMPONENTS 1 ;
    - u_a egret_inv_x1 + PLACED ( 1920 0 ) N ;
END COMPONENTS
NETS 2 ;
    - a ( u_a A ) + USE SIGNAL
      + ROUTED Metal2 ( 2400 0 ) ( * 1440 )
      NEW Metal1 ( 2400 1440 ) Via1_XY ;
    - y ( u_a Y ) + USE SIGNAL
      + ROUTED Metal2 ( 2940 2800 ) ( * 3780 )
      NEW Metal1 ( 2940 2800 ) Via1_YX ;
END NETS
END DESIGN
