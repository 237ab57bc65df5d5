// Made-up parameter list of a resistor model, default reference 21 C
`MPRnb( rsh       , 100.0     ,"ohm/sq"            , "sheet resistance")
`MPRcc( tnom      ,  21.0     ,"degC"      ,-250.0,1000.0, "nominal (reference) temperature")
