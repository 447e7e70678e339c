cell flsl_oai21_1
inputs A1 A2 B1
pulldown {series {parallel A1 A2} B1}
