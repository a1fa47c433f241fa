# A made-up table file in the kit's style: X.a and X.b disagree with the maximal deck, X.c agrees.
if TABLES.include?('xlayer') || FEOL
  logger.info('Executing rule X.a')
  x_a_value = drc_rules['X_a'].to_f
  x_a_l = xlayer_drw.width(x_a_value.um, euclidian)
  x_a_l.output('X.a', "9.9. X.a: Min. X width: #{x_a_value} µm.")

  logger.info('Executing rule X.b')
  x_b_value = drc_rules['X_b'].to_f
  x_b_l = xlayer_drw.with_bbox_max(x_b_value.um + 0.001.um, nil)
  x_b_l.output('X.b', "9.9. X.b: Max. X width: #{x_b_value} µm.")

  logger.info('Executing rule X.c')
  x_c_value = drc_rules['X_c'].to_f
  x_d_width = drc_rules['X_d_w'].to_f
  x_c_l = xlayer_drw.space(x_c_value.um, euclidian)
  x_c_l.output('X.c',
               "9.9. X.c: Min. X space next to lines wider than #{x_d_width} µm is #{x_c_value} µm.")
end
