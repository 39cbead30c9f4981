* Device:                               SG13G2
* Valid range for model:                L = (0.45 - 10)um   nmos
*                                       L = (0.40 - 10)um   pmos
*                                       W = (0.30 - 10)um
*
