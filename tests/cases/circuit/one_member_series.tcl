cell one_member_series
inputs A
pulldown {series A}
