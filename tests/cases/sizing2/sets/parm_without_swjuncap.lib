* two PSP cards, the second without swjuncap
.model first_psp psp103va                      type          =  +1
+ level         =  103.60                      swjuncap      =  3.0
+ toxo          =  '2.2404e-09*first_toxo'
.model second_psp psp103va                     type          =  -1
+ level         =  103.60                      swgidl        =  1.0
