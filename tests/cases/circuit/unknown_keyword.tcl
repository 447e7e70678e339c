cell unknown_keyword
inputs A B
pulldown {chain A B}
