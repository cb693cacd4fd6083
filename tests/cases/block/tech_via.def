# Hand-written test input for egret block access: pin Y of u_a is reached by Via1_DC1B, a two-cut
# via of the kit's technology LEF whose cuts lie 0.41 um apart in y, both on the track at 2.88 um.
VERSION 5.8 ;
DESIGN access_test ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 3780 ) ;
TRACKS X 0 DO 21 STEP 480 LAYER Metal2 ;
COMPONENTS 1 ;
    - u_a egret_inv_x1 + PLACED ( 1920 0 ) N ;
END COMPONENTS
NETS 2 ;
    - a ( u_a A ) + USE SIGNAL
      + ROUTED Metal2 ( 2400 0 ) ( * 1440 )
      NEW Metal1 ( 2400 1440 ) Via1_XY ;
    - y ( u_a Y ) + USE SIGNAL
      + ROUTED Metal2 ( 2880 1000 ) ( * 3780 )
      NEW Metal1 ( 2880 1000 ) Via1_DC1B ;
END NETS
END DESIGN
