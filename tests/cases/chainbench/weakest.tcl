cell weakest
inputs C A B
pulldown {parallel C {series A B}}
