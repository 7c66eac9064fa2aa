[site
name = 