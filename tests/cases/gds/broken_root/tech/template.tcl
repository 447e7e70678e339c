namespace eval template {

    # SITE AND ROWS
    variable site_name     CoreSite
    variable site_width    0.48
    variable row_height    3.78
