// Parser actions
#pragma once

#include <string>
#include <vector>

#include "verilog/parse_context.h"

namespace vetrace::verilog {

// Expressions
ExpressionPointer number_expression(Context& context, const std::string& literal, const Location& where);
ExpressionPointer identifier_expression(const std::string& name, const Location& where);
ExpressionPointer select_expression(Context& context, const std::string& name, const ExpressionPointer& msb,
                                    const ExpressionPointer& lsb, const Location& where);
ExpressionPointer indexed_select(Context& context, const std::string& name, const ExpressionPointer& base,
                                 const ExpressionPointer& width, bool ascending, const Location& where);
ExpressionPointer unary_expression(const std::string& op, const ExpressionPointer& operand, const Location& where);
ExpressionPointer binary_expression(const std::string& op, const ExpressionPointer& left,
                                    const ExpressionPointer& right, const Location& where);
ExpressionPointer ternary_expression(const ExpressionPointer& condition, const ExpressionPointer& when_true,
                                     const ExpressionPointer& when_false, const Location& where);
ExpressionPointer concatenation_expression(const std::vector<ExpressionPointer>& items, const Location& where);
ExpressionPointer replication_expression(const ExpressionPointer& count, const std::vector<ExpressionPointer>& items,
                                         const Location& where);

// Delays and timing-check arguments
DelayValue single_value(const ExpressionPointer& value);
DelayValue triple_value(const ExpressionPointer& minimum, const ExpressionPointer& typical,
                        const ExpressionPointer& maximum);
CheckArgument value_argument(const DelayValue& value, const Location& where);
CheckArgument event_argument(Edge edge, const std::string& descriptors, const ExpressionPointer& terminal,
                             const Location& where);
PathTerm path_term(Context& context, const std::string& name, const ExpressionPointer& msb,
                   const ExpressionPointer& lsb, const Location& where);

// Module contents
void begin_module(Context& context, const std::string& name, const Location& where);
void header_port(Context& context, const std::string& name, const Location& where);
void ansi_port(Context& context, Direction direction, const RangeValue& range, const Named& port);
void declare_ports(Context& context, Direction direction, const RangeValue& range, const std::vector<Named>& names);
void declare_net(Context& context, const Named& net, bool assigned);
void add_parameter(Context& context, const Named& parameter, const ExpressionPointer& value);
void begin_assign(Context& context);
void add_assignment(Context& context, const SourceSpan& right);
void add_net_assignment(Context& context, const Named& net, const SourceSpan& right);
void add_assign_delay(Context& context, const std::vector<DelayValue>& delay, const Location& where);
void add_gate(Context& context, const std::string& instance, const Named& output, const SourceSpan& terminals,
              const Location& where);
void add_specparam(Context& context, const Named& specparam, const std::vector<DelayValue>& values);
void add_path(Context& context, PathKind kind, const ExpressionPointer& condition, const PathHead& head,
              const std::vector<DelayValue>& values, const Location& where);
void add_check(Context& context, const std::string& kind, const std::vector<CheckArgument>& arguments,
               const Location& where);
void finish_module(Context& context);

}  // namespace vetrace::verilog
