cell flsl_nand2_1
inputs A B
pulldown {series A B}
