cell tie
inputs B A
pulldown {series A B}
