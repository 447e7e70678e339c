cell flsl_aoi21_1
inputs A1 A2 B1
pulldown {parallel {series A1 A2} B1}
