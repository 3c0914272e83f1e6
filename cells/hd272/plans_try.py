PLANS={'lat_p_x1':{'seed':1}}
