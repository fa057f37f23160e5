# Site of the double-height slices: two unithd rows, VGND on both outer edges and VPWR in the middle
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# X: the VGND-VPWR-VGND stack maps onto itself when a slice or a row is flipped about its middle.
# Y: a left-right flip keeps the rails; only the direction of the carry chain turns round.
SITE es_slice
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.46 BY 5.44 ;
END es_slice

END LIBRARY
